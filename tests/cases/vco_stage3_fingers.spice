* stage 3 of vco (n3 in, n1 out) with three of its capacitors, as written by layout/extract.tcl
.subckt stage3 VREG VSS n3 n1
X5 VREG n3 n1 VREG sky130_fd_pr__pfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.35
X16 n1 n3 VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=0.7975 pd=5.79 as=1.595 ps=11.58 w=5.5 l=0.35
X17 n1 n3 VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.35
X24 n1 n3 VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.35
X38 VREG n3 n1 VREG sky130_fd_pr__pfet_01v8_lvt ad=1.595 pd=11.58 as=0.7975 ps=5.79 w=5.5 l=0.35
X51 VREG n3 n1 VREG sky130_fd_pr__pfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.35
X52 VREG n3 n1 VREG sky130_fd_pr__pfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.35
X56 VSS n3 n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.3
X72 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
X75 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.3
X85 VSS n3 n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
X90 n1 n3 VREG VREG sky130_fd_pr__pfet_01v8_lvt ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=0.35
C63 n1 VREG 9.82987f
C101 n1 n3 3.07506f
C138 n1 VSS 19.0758f $ **FLOATING
.ends
