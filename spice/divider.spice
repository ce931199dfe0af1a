.subckt divider VDD VSS CLK N0 N1 N2 N3 N4 FB

* dual-modulus prescaler, divides by 5 while swallow is high
xprescale_first VDD VSS CLK prescale_next prescale_first prescale_first_b VDD tspc_dff
xprescale_second VDD VSS CLK prescale_first prescale_second prescale_second_b VDD tspc_dff
xprescale_third VDD VSS CLK prescale_second prescale_third prescale_third_b VDD tspc_dff

* prescaler feedback, not (second or third and swallow)
XP1 prescale_pull prescale_second VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two pfets in series, twice the unit width
XP2 prescale_next prescale_third prescale_pull VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in series with the first pfet
XP3 prescale_next swallow prescale_pull VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as its parallel partner
XN1 prescale_next prescale_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single device, minimum width
XN2 prescale_next prescale_third prescale_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the unit width
XN3 prescale_stack swallow VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its series partner

* counter clock
XP4 count_clock_b prescale_first VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the load on the prescaler loop small
XN4 count_clock_b prescale_first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XP5 count_clock count_clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clocks of both counter flops, about 14 fF
XN5 count_clock count_clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

* program counter, three or four prescaler cycles
* N2 and N3 are not decoded, because N4, N1 and N0 alone set every legal N from 14 to 18.
xcount_first VDD VSS count_clock count_next count_first count_first_b VDD tspc_dff
xcount_second VDD VSS count_clock count_first count_second count_second_b VDD tspc_dff
XP6 count_pull count_second VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two pfets in series, twice the unit width
XP7 count_next count_first count_pull VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in series with the first pfet
XP8 count_next four_b count_pull VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as its parallel partner
XN6 count_next count_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single device, minimum width
XN7 count_next count_first count_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the unit width
XN8 count_stack four_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its series partner
XP9 four_b N4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static decode, unit inverter
XN9 four_b N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static decode, unit inverter

* swallow decode, N1 and not second, or N0 and second and not first
XP10 swallow_two N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit nand, settles within four prescaler clocks
XP11 swallow_two count_second_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit nand
XN10 swallow_two N1 swallow_two_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the unit width
XN11 swallow_two_stack count_second_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its series partner
XP12 swallow_one N0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit nand
XP13 swallow_one count_second VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit nand
XP14 swallow_one count_first_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit nand
XN12 swallow_one N0 swallow_one_upper VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three at three times the unit width
XN13 swallow_one_upper count_second swallow_one_lower VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as its series partners
XN14 swallow_one_lower count_first_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as its series partners
XP15 swallow swallow_two VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit nand, also drives the prescaler feedback
XP16 swallow swallow_one VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit nand
XN15 swallow swallow_two swallow_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the unit width
XN16 swallow_stack swallow_one VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its series partner

* output buffer
XP17 feedback_b count_first VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the load on the counter flop small
XN17 feedback_b count_first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XP18 FB feedback_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pfd clock input and the route to it
XN18 FB feedback_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

Cwclk CLK VSS 3f $ wire estimate
Cwn0 N0 VSS 1f $ wire estimate
Cwn1 N1 VSS 1f $ wire estimate
Cwn2 N2 VSS 1f $ wire estimate
Cwn3 N3 VSS 1f $ wire estimate
Cwn4 N4 VSS 1f $ wire estimate
Cwprefirst prescale_first VSS 1f $ wire estimate
Cwprefirstb prescale_first_b VSS 0.5f $ wire estimate
Cwpresecond prescale_second VSS 1f $ wire estimate
Cwpresecondb prescale_second_b VSS 0.5f $ wire estimate
Cwprethird prescale_third VSS 1f $ wire estimate
Cwprethirdb prescale_third_b VSS 0.5f $ wire estimate
Cwprenext prescale_next VSS 1f $ wire estimate
Cwprepull prescale_pull VSS 0.2f $ wire estimate
Cwprestack prescale_stack VSS 0.2f $ wire estimate
Cwcountclockb count_clock_b VSS 0.5f $ wire estimate
Cwcountclock count_clock VSS 2f $ wire estimate
Cwcountfirst count_first VSS 1f $ wire estimate
Cwcountfirstb count_first_b VSS 0.5f $ wire estimate
Cwcountsecond count_second VSS 1f $ wire estimate
Cwcountsecondb count_second_b VSS 0.5f $ wire estimate
Cwcountnext count_next VSS 1f $ wire estimate
Cwcountpull count_pull VSS 0.2f $ wire estimate
Cwcountstack count_stack VSS 0.2f $ wire estimate
Cwfourb four_b VSS 0.5f $ wire estimate
Cwswallowtwo swallow_two VSS 0.5f $ wire estimate
Cwswallowtwostack swallow_two_stack VSS 0.2f $ wire estimate
Cwswallowone swallow_one VSS 0.5f $ wire estimate
Cwswallowoneupper swallow_one_upper VSS 0.2f $ wire estimate
Cwswallowonelower swallow_one_lower VSS 0.2f $ wire estimate
Cwswallow swallow VSS 1f $ wire estimate
Cwswallowstack swallow_stack VSS 0.2f $ wire estimate
Cwfeedbackb feedback_b VSS 0.5f $ wire estimate
Cwfb FB VSS 3f $ wire estimate
.ends
