.subckt tspc_dff VDD VSS CLK D Q QB RN

* input latch, transparent while CLK is low
XP1 front_up D VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two pfets in series must lift front within half a 1.2 GHz cycle
XP2 front CLK front_up VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same width as its series partner
XN1 front D front_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked with the reset cutoff, twice the unit width
XN2 front_down RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the data nfet it is stacked with

* precharge stage
XP3 middle CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges middle in half a cycle at ss
XN3 middle front middle_down VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide so middle falls before the output stack can dip QB
XN4 middle_down CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as its series partner

* output stage, dynamic while CLK is low
XP4 QB middle VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ raises QB against the inverter and wire load
XN5 QB CLK back_down VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, narrow against the middle stack to bound the edge dip of QB
XN6 back_down middle back_reset VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its series partners

* asynchronous reset
XP5 front RN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts front early in the reset pulse, which then clears middle and QB
XN8 back_reset RN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the output stack so that the reset pfet lifts QB at once
XP6 QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lifts QB within one stage of RN and holds it across a low clock

* output inverter
XP7 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives up to 8 fF of gates and wire in the pfd
XN7 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the pfet for a centred trip point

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
