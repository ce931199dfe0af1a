rc step and supply sweep
* tau = 1 ns after a 1 V step at 1 ns; the supply's own load is 1 kohm
vin in 0 pwl(0 0 1n 0 1.001n 1)
vsup vdd 0 1.8
r1 in out 1k
c1 out 0 1p
r2 vdd 0 1k
.control
tran 5p 6n
dc vsup 0 1.8 0.6
set filetype=binary
write rc_step.raw tran1.allv tran1.alli dc1.allv dc1.alli
set filetype=ascii
write rc_step_ascii.raw tran1.allv tran1.alli dc1.allv dc1.alli
.endc
.end
