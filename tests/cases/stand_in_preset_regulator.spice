* behavioural regulator with the cal presets, test use only
* the op-amp drives a 5 ms transconductance pass device, which stops 0.2 V below vdd
* cal high: v_cp is held at a tap of v_reg, so that the op-amp brings v_reg to 0.65, 0.47 or 0.80 vdd
* (p1 p0 = 00, 01, 10) through a 1 us rc, and it leaves the op-amp at its operating point
.subckt regulator VDD VSS VREF VCP VREG CAL P0 P1 EN
xamplifier VDD VSS VCP VREF pass_gate EN
+ opamp
bpass VDD VREG i={5m*max(min(v(VDD,pass_gate), 1), 0)}
bceiling VREG VSS i={v(VREG,VSS) > v(VDD,VSS) - 0.2 ? (v(VREG,VSS) - v(VDD,VSS) + 0.2) : 0}
rc pass_gate compensation 1k
cc compensation VDD 1p
btarget target VSS v={v(VDD,VSS)*(v(P1,VSS) > 0.9 ? 0.80 : (v(P0,VSS) > 0.9 ? 0.47 : 0.65))}
rlag target lag 1k
clag lag VSS 1n
btap VCP VSS i={v(CAL,VSS) > 0.9 ? 10m*(v(VCP,VSS) - v(VREF,VSS)*v(VREG,VSS)/v(lag,VSS)) : 0}
.ends
