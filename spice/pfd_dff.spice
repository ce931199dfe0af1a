.subckt pfd_dff VDD VSS CLK D Q QB RN

* input latch, transparent while CLK is low
XP1 front_up D VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as in tspc_dff, off with D at VDD in the pfd
XP2 front CLK front_up VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same width as its series partner
XN1 front D front_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears front after reset, off the timed edges
XN2 front_down RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the data nfet it is stacked with

* precharge stage
XP3 middle CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges middle within the low half of a reference cycle
XN3 middle front middle_down VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ discharges middle within a reset pulse at ss
XN4 middle_down CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as its series partner

* output stage, dynamic while CLK is low
XP4 QB middle VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds QB high after a reset with CLK high, off the timed edges
XN5 QB CLK back_down VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ times the rise of Q, twice the tspc_dff width to halve its threshold spread
XN6 back_down middle back_reset VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its series partners

* asynchronous reset
XP5 front RN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts front early in the reset pulse, which then clears middle
XN8 back_reset RN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot of the output stack, same as its series partners
XP6 QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ times the fall of Q, twice the tspc_dff width for the doubled output inverter

* output inverter
XP7 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives about 12 fF of gates and wire in the pfd, wide for matching
XN7 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet, times the fall of Q

Cwclk CLK VSS 1f $ wire estimate
Cwd D VSS 0.5f $ wire estimate
Cwrn RN VSS 0.5f $ wire estimate
Cwfront front VSS 0.5f $ wire estimate
Cwfrontup front_up VSS 0.2f $ wire estimate
Cwfrontdown front_down VSS 0.2f $ wire estimate
Cwmiddle middle VSS 0.5f $ wire estimate
Cwmiddledown middle_down VSS 0.2f $ wire estimate
Cwqb QB VSS 1f $ wire estimate
Cwbackdown back_down VSS 0.2f $ wire estimate
Cwbackreset back_reset VSS 0.2f $ wire estimate
Cwq Q VSS 1f $ wire estimate
.ends
