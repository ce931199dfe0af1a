current noise of a held node, a resistor and a capacitor to ground
vhold held 0 dc 0.5 ac 0
vsense node held 0
hsense sense 0 vsense 1
r1 node 0 10k
c1 node 0 20f
vnoise probe 0 dc 0 ac 1
.control
set filetype=ascii
noise v(sense) vnoise lin 1 1e9 1e9 1
setplot noise1
write noise_held.raw
set appendwrite
alter vhold acmag = 1
ac lin 1 1e9 1e9
write noise_held.raw v(sense)
.endc
.end
