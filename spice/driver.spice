.subckt driver VDD VSS IN OUT

* taper of about 3.5 into the pad
XMN1 d1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the level shifter
XMP1 d1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 times the nmos for equal edges
XMN2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 3.5 times the first stage
XMP2 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 3.5 times the first stage
XMN3 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 3.5 times the second stage
XMP3 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 3.5 times the second stage
XMN4 OUT d3 VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ 122 ps fall into 1 pf at ss
XMP4 OUT d3 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ 131 ps rise into 1 pf at ss, wider would pass the 3.5 mw budget

* wire estimates
CwIN IN VSS 3f $ wire estimate
Cwd1 d1 VSS 3f $ wire estimate
Cwd2 d2 VSS 3f $ wire estimate
Cwd3 d3 VSS 5f $ wire estimate
CwOUT OUT VSS 20f $ wire estimate, route to the pad
.ends
