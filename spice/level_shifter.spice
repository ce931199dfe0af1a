.subckt level_shifter VDD VSS IN OUT

* coupling and self bias
XCC IN x sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 ff, eight times the inverter input, passes about 0.9 of the swing
XRF y x VSS sky130_fd_pr__res_high_po_0p35 l=270 $ 250 kohm, 10 mhz high-pass corner and under 40 mv of feedback ripple at 450 mhz

* input inverter held at its trip point
XMN1 y x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its bias current flows all the time
XMP1 y x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular vt like the nmos for equal overdrive and a 50 % duty

* output inverter
* it is a scaled copy of the input inverter, so its threshold sits at the dc level of y
XMN2 OUT y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the input stage, drives the driver and the prescaler clock
XMP2 OUT y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the input stage, same ratio

* wire estimates
CwIN IN VSS 3f $ wire estimate
Cwx x VSS 2f $ wire estimate
Cwy y VSS 2f $ wire estimate
CwOUT OUT VSS 3f $ wire estimate
.ends
