.subckt vco VDD VREG VSS EN B0 B1 B2 OUT
* phase in cycles, frequency linear in V_REG about V_MID
Bfreq VSS phase i={fvco0 + kvco*(v(VREG,VSS)-vmid)}
Cphase phase VSS 1
Bout OUT VSS v={v(VDD,VSS)/2*(1+tanh(8*sin(2*pi*v(phase,VSS))))}

* supply current of the ring at about 2 mA
Rload VREG VSS 600
Cload VREG VSS 2p
.ends

* a pure integrator has no dc solution, so its phase starts from zero
.ic v(xcore.xvco.phase)=0
