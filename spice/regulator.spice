.subckt regulator VDD VSS VREF VCP VREG CAL P0 P1

* error amplifier and pass device
XAMP VDD VSS VCP VREF gate opamp
XPASS VREG gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=340 l=0.85 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44 $ long for output resistance, the 4 mA dropout at ss 105 C still leaves margin

* compensation
XRCOMP gate comp VSS sky130_fd_pr__res_high_po_5p73 l=6 $ 410 ohm, zero near the regulated-supply pole at light load
XCCOMP comp VDD sky130_fd_pr__cap_mim_m3_1 w=98 l=98 $ 20 pF, sets the gate pole and ties the gate to vdd above it
XCDEC VREG VSS sky130_fd_pr__cap_mim_m3_1 w=98 l=98 $ 20 pF, supplies the ring's switching charge

* control decode
XMCALBP cal_bar CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMCALBN cal_bar CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMCALP cal_on cal_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the series switch gates
XMCALN cal_on cal_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the series switch gates
XMP1BP p1_bar P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP1BN p1_bar P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* mid select, cal and not p0 and not p1
XMMIDP1 mid_stack1 cal_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XMMIDP2 mid_stack2 P0 mid_stack1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XMMIDP3 sel_mid P1 mid_stack2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XMMIDN1 sel_mid cal_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMMIDN2 sel_mid P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMMIDN3 sel_mid P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* high select, cal and not p0 and p1
XMHIP1 high_stack1 cal_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XMHIP2 high_stack2 P0 high_stack1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XMHIP3 sel_high p1_bar high_stack2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XMHIN1 sel_high cal_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMHIN2 sel_high P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMHIN3 sel_high p1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* low select, active low, cal and p0 and not p1
XMLON1 low_bar cal_on low_stack1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMLON2 low_stack1 P0 low_stack2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMLON3 low_stack2 p1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMLOP1 low_bar cal_on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMLOP2 low_bar P0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMLOP3 low_bar p1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* preset divider
XSAN VREG cal_on upper VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries v_low, where the pmos is weak
XSAP VREG cal_bar upper VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 5 % of ra at v_mid and v_high
XRA upper tap VSS sky130_fd_pr__res_high_po_1p41 l=15.8 $ ra, 4 kohm with the switch
XRBMID tap mid_end VSS sky130_fd_pr__res_high_po_1p41 l=58 $ ra / 0.3
XSMID mid_end sel_mid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 % of its leg
XRBHIGH tap high_end VSS sky130_fd_pr__res_high_po_1p41 l=27.35 $ ra / 0.6
XSHIGH high_end sel_high VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 % of its leg
XRBLOW tap low_end VSS sky130_fd_pr__res_high_po_1p41 l=308 $ ra / 0.06, returned to vdd
XSLOW low_end low_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 % of its leg

* v_cp switch
* the middle of this switch is tied to vref while cal is low, so the outer half holds almost no
* voltage and leaks next to nothing into vcp
XSTN tap cal_on middle VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near 1 kohm at mid-rail with its pair, so the filter charges quickly
XSTP tap cal_bar middle VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pair of XSTN
XSCN middle cal_on VCP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XSTN, its injection moves v_reg by well under 1 mV
XSCP middle cal_bar VCP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pair of XSCN
XSRN middle cal_bar VREF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds the middle node
XSRP middle cal_on VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the middle node

Cwgate gate VSS 20f $ wire estimate, pass gate
Cwcomp comp VSS 10f $ wire estimate
Cwvreg VREG VSS 100f $ wire estimate
Cwupper upper VSS 5f $ wire estimate
Cwtap tap VSS 10f $ wire estimate
Cwmid mid_end VSS 3f $ wire estimate
Cwhigh high_end VSS 3f $ wire estimate
Cwlow low_end VSS 3f $ wire estimate
Cwmiddle middle VSS 2f $ wire estimate
Cwcalbar cal_bar VSS 3f $ wire estimate
Cwcalon cal_on VSS 5f $ wire estimate
Cwp1bar p1_bar VSS 2f $ wire estimate
Cwselmid sel_mid VSS 2f $ wire estimate
Cwselhigh sel_high VSS 2f $ wire estimate
Cwlowbar low_bar VSS 2f $ wire estimate
Cwmidstack1 mid_stack1 VSS 1f $ wire estimate
Cwmidstack2 mid_stack2 VSS 1f $ wire estimate
Cwhighstack1 high_stack1 VSS 1f $ wire estimate
Cwhighstack2 high_stack2 VSS 1f $ wire estimate
Cwlowstack1 low_stack1 VSS 1f $ wire estimate
Cwlowstack2 low_stack2 VSS 1f $ wire estimate
.ends
