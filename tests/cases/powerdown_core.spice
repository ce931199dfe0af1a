* a core with the ports of pll_core and blocks that draw known currents at 1.8 V, test use only
* bias 1 ua, pfd 1 ua per volt of REF, pump 0.5 ua, op-amp 3 ua, regulator 0.9 ua into V_REG at 0.9 V,
* oscillator cell 0.5 ua from VDD, divider 0.2 ua, driver 0.1 ua; 6.2 ua with REF low, 8.0 ua with REF high
.subckt pll_core VDD VSS REF EN FAST CAL P0 P1 PUMP_EN B0 B1 B2 N0 N1 N2 N3 N4 CLK_OUT FB
+ DUTY_EN SWAP D0 D1 D2 D3 D4 D5 D6 DUTY_OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xbias VDD VSS EN VREF bias_stub
Xpfd VDD VSS REF pfd_stub
Xpump VDD VSS pump_stub
Xregulator VDD VSS VREF VREG EN regulator
Xvco VDD VREG VSS EN CLK vco_stub
Xdivider VDD VSS CLK FB divider_stub
Xdriver VDD VSS CLK CLK_OUT driver_stub
Cwvreg VREG VSS 1p $ wire estimate
.ends

.subckt regulator VDD VSS VREF VREG EN
XAMP VDD VSS VREF VREG EN opamp
rpass VDD VREG 1meg
.ends

.subckt bias_stub VDD VSS EN VREF
rdraw VDD VSS 1.8meg
rref VREF VSS 1meg
.ends
.subckt pfd_stub VDD VSS REF
gdraw VDD VSS REF VSS 1u
.ends
.subckt pump_stub VDD VSS
rdraw VDD VSS 3.6meg
.ends
.subckt opamp VDD VSS INP OUT EN
rdraw VDD VSS 600k
.ends
.subckt vco_stub VDD VREG VSS EN OUT
rring VREG VSS 1meg
rshift VDD VSS 3.6meg
rout OUT VSS 1meg
.ends
.subckt divider_stub VDD VSS CLK FB
rdraw VDD VSS 9meg
rfb FB VSS 1meg
.ends
.subckt driver_stub VDD VSS IN OUT
rdraw VDD VSS 18meg
rout OUT VSS 1meg
.ends
