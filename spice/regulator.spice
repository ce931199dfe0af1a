.subckt regulator VDD VSS VREF VCP VREG CAL P0 P1 EN

* error amplifier and pass device
XAMP VDD VSS VCP VREF gate EN opamp
XGATEUP gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the pass device off while en is low, minimum because the op-amp's output then draws nothing
XPASS VREG gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=1.2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ l = 1.2 for gm/gds of 29 at ss 105 c and 56 at tt, which sets the rejection at 5 mhz, 4 mA within 0.2 V at ss 105 C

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
* lvt on both halves, because at v_low the switch sits near mid-rail at ss and -40 c
XSAN VREG cal_on upper VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=43.16 ps=51.48 $ about 100 ohm with its pair near mid-rail at ss, 7 % of ra
XSAP VREG cal_bar upper VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=13.92 pd=86.32 ps=102.96 $ carries v_mid and v_high
XRA upper tap VSS sky130_fd_pr__res_high_po_1p41 l=5.06 $ ra, 1.5 kohm with the switch, low for a fast preset
XRBMID tap mid_end VSS sky130_fd_pr__res_high_po_1p41 l=20.6 $ ra / 0.3
XSMID mid_end sel_mid VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 % of its leg, standard vt so the open leg leaks nothing
XRBHIGH tap high_end VSS sky130_fd_pr__res_high_po_1p41 l=9.52 $ ra / 0.6
XSHIGH high_end sel_high VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 1 % of its leg
XRBLOW tap low_end VSS sky130_fd_pr__res_high_po_1p41 l=105 $ ra / 0.06, returned to vdd
XSLOW low_end low_bar VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 % of its leg, l = 0.25 against leakage at ff and 105 c

* v_cp switch
* one transmission gate, held off with both gates reverse-biased near mid-rail, so it leaks
* under 0.3 nA into v_cp at ff and 105 c and nothing into v_ref
XSCN tap cal_on VCP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 $ lvt, under 350 ohm at mid-rail at ss and -40 c
XSCP tap cal_bar VCP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=6.96 pd=43.16 ps=51.48 $ pair of XSCN, together about 250 ohm at ss and -40 c

Cwgate gate VSS 20f $ wire estimate, pass gate
Cwcomp comp VSS 10f $ wire estimate
Cwvreg VREG VSS 100f $ wire estimate
Cwupper upper VSS 5f $ wire estimate
Cwtap tap VSS 10f $ wire estimate
Cwmid mid_end VSS 3f $ wire estimate
Cwhigh high_end VSS 3f $ wire estimate
Cwlow low_end VSS 3f $ wire estimate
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
