noise of a divider of two subcircuit resistors
.subckt half a b
r1 a b 1k
.ends
.subckt quarter a b
r1 a b 3k
.ends
vin in 0 dc 0 ac 1
xtop in out half
xbottom out 0 quarter
.control
set filetype=ascii
noise v(out) vin dec 10 1k 1meg 1
setplot noise1
write noise_divider.raw
.endc
.end
