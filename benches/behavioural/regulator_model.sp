.subckt regulator VDD VSS VREF VCP VREG CAL P0 P1 EN
* single-pole op-amp, 60 dB, and a pass device of 5 mS into the 600 ohm ring load
Gopamp VSS gate VCP VREF 1m
Ropamp gate gbias 1meg
Copamp gate VSS 16p
Vgbias gbias VSS {vdd-0.4-vmid/3}

Bpass VDD VREG i={max(0, 5m*(v(VDD,VSS)-0.4-v(gate,VSS)))}
.ends

* the model has no preset mode, so the loop starts from the preset point held on the filter nodes
.ic v(xcore.vreg)={vmid} v(xcore.vcp)={vdd/2} v(xcore.xfilter.nz)={vdd/2} v(xcore.xfilter.np)={vdd/2}
