.subckt opamp VDD VSS INP INN OUT EN

* bias string
* while en is high the string sets every current from vdd and a resistor, so there is no zero-current
* state and no start-up circuit is needed
XMB1 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail reference diode, about 7 uA at tt
XRB1 bias_p bias_cascode VSS sky130_fd_pr__res_high_po_0p35 l=12 $ with XRB2 sets the string current
XRB2 bias_cascode bias_n VSS sky130_fd_pr__res_high_po_0p35 l=34 $ lifts the cascode gates about 0.3 V above the sinks
XMB2 bias_n foot_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot of the string, sets the cascode gate level

* enable
* en low turns off the foot of the string and the cascodes at their gates and lifts bias_p and common to
* vdd, so the string, out1, out2 and common rest at vdd with no current
* every switch sits in a gate path, because a series switch in the string moved the tail current and the
* unity-gain frequency (a 275 ohm switch cost 0.6 % of tail current and 5 % of unity gain)
XMENP en_bar EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, static
XMENN en_bar EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMFGN foot_gate EN bias_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode connection of XMB2, gate path only
XMFGP foot_gate en_bar bias_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of XMFGN
XMFGD foot_gate en_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMB2 off, minimum
XMBU bias_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the tail and the diode off, no load once XMB2 is off
XMCGN cascode_gate EN bias_cascode VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode gates, gate path only
XMCGP cascode_gate en_bar bias_cascode VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair of XMCGN
XMCGD cascode_gate en_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cascodes off, minimum
XMCU common EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ loads off, minimum, under 1 ff on the common-mode node

* input pair and tail
XMT tail bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ fifteen fingers of the diode, about 105 uA at tt, for input-pair gm
XM1 fold1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ wide for gm near weak inversion, which divides the sinks' noise at v_reg, no wider and shortest lvt l because its gate couples the tail's supply ripple into v_ref, own well on the tail keeps vdd off the inputs
XM2 fold2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ matched to XM1

* folded branches
* loads and sinks share the common-mode gate, so the output common mode sits at their trip point
* instead of a fixed v_sg below vdd, and the output stage's own supply response then makes the pass
* gate follow vdd
* the sinks are lvt because sky130's nfet_01v8 flicker set the v_reg noise, and a larger nfet_01v8
* sink loads the common-mode node enough to lose the rejection at 5 mhz
XM3 fold1 common VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ half the tail plus the branch, gate on the common-mode node, l = 1 keeps the common-mode node fast
XM4 fold2 common VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matched to XM3
XM5 out1 cascode_gate fold1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short cascode keeps the fold pole high, lvt leaves the sinks their drain headroom
XM6 out2 cascode_gate fold2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM5
XM7 out1 common VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ branch load, balances XM3 near 0.66 V of common mode
XM8 out2 common VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matched to XM7
XRC1 out1 common VSS sky130_fd_pr__res_high_po_0p35 l=14 $ common-mode sense, also sets the stage gain against the wide input pair
XRC2 out2 common VSS sky130_fd_pr__res_high_po_0p35 l=14 $ matched to XRC1

* complementary output stage
XM9 tail_n tail_gate VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ self-biased tail, runs in triode for output swing to 0.1 V
* en low parts XM9's gate from self_bias and grounds it, because with out1 and out2 at vdd the pulled-up
* output would otherwise drive XM11 into XM9 as a diode; a footer in XM9's source would need 160 um to
* stay under 1 % of XM9's 320 ohm in triode
XMTGN tail_gate EN self_bias VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate path only, wider than minimum for the self-bias loop's speed
XMTGP tail_gate en_bar self_bias VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes self_bias near 1.3 V
XMTGD tail_gate en_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XM9 off, minimum
XM10 self_bias out2 tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n half of the pair, lvt for the 0.66 V common mode, long for output resistance, width sets the gain at 5 mhz
XM11 OUT out1 tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM10
XM12 tail_p self_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ self-biased tail
XM13 self_bias out2 tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ p half of the pair, lvt for headroom above the inputs
XM14 OUT out1 tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XM13

Cwtail tail VSS 4f $ wire estimate
Cwfold1 fold1 VSS 5f $ wire estimate
Cwfold2 fold2 VSS 5f $ wire estimate
Cwout1 out1 VSS 3f $ wire estimate
Cwout2 out2 VSS 3f $ wire estimate
Cwcommon common VSS 4f $ wire estimate
Cwbiasp bias_p VSS 2f $ wire estimate
Cwbiasn bias_n VSS 2f $ wire estimate
Cwbiasc bias_cascode VSS 2f $ wire estimate
Cwcascode cascode_gate VSS 1f $ wire estimate
Cwfootgate foot_gate VSS 1f $ wire estimate
Cwtailn tail_n VSS 2f $ wire estimate
Cwtailgate tail_gate VSS 1f $ wire estimate
Cwtailp tail_p VSS 2f $ wire estimate
Cwself self_bias VSS 2f $ wire estimate
Cwout OUT VSS 5f $ wire estimate
.ends
