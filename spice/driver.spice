.subckt driver VDD VSS IN OUT

* taper of about 2.8 into the pad
* lvt nmos devices and a wide first stage keep the chain short, because its delay on raw vdd
* moves with the ripple and adds to the pushing at the pad
XMN1 d1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the former first stage, for a taper of 2.8 to the last stage
XMP1 d1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 times the nmos
XMN2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 2.8 times the first stage
XMP2 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 2.8 times the first stage
XMN3 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2.8 times the second stage
XMP3 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=6 ad=5.51 as=7.347 pd=39.74 ps=52.99 $ 2.4 times its nmos
XMN4 OUT d3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ 110 ps fall into 1 pf at ss
XMP4 OUT d3 VDD VDD sky130_fd_pr__pfet_01v8 w=108 l=0.15 nf=12 ad=15.66 as=18.27 pd=111.5 ps=130.1 $ 138 ps rise into 1 pf at ss, wider would pass the 3.5 mw budget

* wire estimates
CwIN IN VSS 3f $ wire estimate
Cwd1 d1 VSS 3f $ wire estimate
Cwd2 d2 VSS 3f $ wire estimate
Cwd3 d3 VSS 5f $ wire estimate
CwOUT OUT VSS 20f $ wire estimate, route to the pad
.ends
