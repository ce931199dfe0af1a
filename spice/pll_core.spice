.subckt pll_core VDD VSS REF EN FAST CAL P0 P1 PUMP_EN B0 B1 B2 N0 N1 N2 N3 N4 CLK_OUT FB
+ DUTY_EN SWAP D0 D1 D2 D3 D4 D5 D6 DUTY_OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* references
Xbias VDD VSS EN FAST VREF IREF IBUF bias

* phase detection
Xpfd VDD VSS REF FB PUMP_EN UP UPB DN DNB pfd

* up and dn are crossed here because the op-amp integrator inverts
Xpump VDD VSS DN DNB UP UPB IREF IBUF VREF VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 pump

* integrator and supply of the ring
Xregulator VDD VSS VREF VCP VREG CAL P0 P1 EN regulator
Xfilter VCP VREG VSS loop_filter

* oscillator and output path
Xvco VDD VREG VSS EN B0 B1 B2 CLK vco
Xdivider VDD VSS CLK N0 N1 N2 N3 N4 FB divider
Xdriver VDD VSS CLK CLK_OUT driver

* duty-cycle monitor at the pad, clocked by REF
Xduty VDD VSS DUTY_EN CLK_OUT SWAP D0 D1 D2 D3 D4 D5 D6 REF DUTY_OUT duty

Cwvref VREF VSS 10f $ wire estimate
Cwiref IREF VSS 8f $ wire estimate
Cwibuf IBUF VSS 8f $ wire estimate
Cwup UP VSS 6f $ wire estimate
Cwupb UPB VSS 6f $ wire estimate
Cwdn DN VSS 6f $ wire estimate
Cwdnb DNB VSS 6f $ wire estimate
Cwvcp VCP VSS 10f $ wire estimate
Cwvreg VREG VSS 1p $ wire estimate, with the bottom plates of the filter capacitors
Cwclk CLK VSS 10f $ wire estimate
Cwfb FB VSS 6f $ wire estimate
Cwout CLK_OUT VSS 10f $ wire estimate
Cwtrim0 TRIM0 VSS 8f $ wire estimate
Cwtrim1 TRIM1 VSS 8f $ wire estimate
Cwtrim2 TRIM2 VSS 8f $ wire estimate
Cwtrim3 TRIM3 VSS 8f $ wire estimate
Cwtrim4 TRIM4 VSS 8f $ wire estimate
.ends
