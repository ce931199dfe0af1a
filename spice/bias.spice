.subckt bias VDD VSS EN FAST VREF IREF IBUF

* enable and fast logic
XMenbp enable_bar EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMenbn enable_bar EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMenp enable_buf enable_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMenn enable_buf enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMfbp1 fast_bar FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
XMfbp2 fast_bar enable_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
XMfbn1 fast_bar FAST fast_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
XMfbn2 fast_stack enable_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
XMfp fast_buf fast_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider and bypass switch gates
XMfn fast_buf fast_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the divider and bypass switch gates

* beta multiplier
XMp1 bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at ss cold, unit of the pmos mirror
XMp2 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the pmos mirror
XMn1 bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, about 0.2 v overdrive at 5 ua
XMn2a bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units, k = 4
XMn2b bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units, k = 4
XMn2c bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units, k = 4
XMn2d bias_p bias_n degen VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units, k = 4
XRdegen degen VSS VSS sky130_fd_pr__res_high_po_0p35 l=17.7 $ sets 5 ua per branch at tt

* power down
XMpoff bias_p enable_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only has to hold the gate at vdd
XMnoff bias_n enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only has to hold the gate at vss

* start-up latch
* enable low arms the latch with start_gate high, so the kick acts as soon as enable rises and the latch
* then opens itself once bias_n carries current, leaving no static path behind
XMsr start_gate enable_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, arms the latch
XMsk start_gate start_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper that the sense device overpowers
XMss start_gate bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of the nmos mirror, beats the keeper
XMys start_sense bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the pmos mirror
XMyn start_sense start_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMyr start_sense enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, arms the latch
XMkick bias_p start_gate start_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the kick current
XMkicken start_tail enable_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, blocks the kick while disabled

* ibuf mirror
XMbufa IBUF bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the pmos mirror, two give 10 ua
XMbufb IBUF bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the pmos mirror, two give 10 ua

* iref from r_set
XMset set_gate set_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, long and wide for a low v_sg and a flat output
XRset set_gate set_low VSS sky130_fd_pr__res_high_po_0p35 l=209.5 $ r_set, 5 ua at tt
XMsetn set_low enable_buf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance far below r_set
XMsetoff set_gate enable_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only has to hold the gate at vdd
XMirefa IREF set_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the diode, two give 10 ua
XMirefb IREF set_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the diode, two give 10 ua

* main divider
XMdivp divider_top enable_bar VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.25 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 100 ohm on, so the drop is 0.2 mv
XRdivt divider_top divider_mid VSS sky130_fd_pr__res_high_po_0p35 l=450 $ 2 ua from vdd
XRdivb divider_mid divider_bottom VSS sky130_fd_pr__res_high_po_0p35 l=450 $ 2 ua from vdd
* the bottom switch stays on, so the filter drains to vss through the lower half while disabled
XMdivn divider_bottom VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 ohm on, equal to the top switch

* fast divider
* fast also connects this low-resistance copy of the divider, because the main divider's own source
* resistance would settle the filter in microseconds. pmos switches here use l = 0.25, because the l = 0.15
* bin leaks about 50 na/um at ff and 105 c, which pulls divider_mid through the divider's 225 kohm.
XMqp quick_top fast_bar VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 90 ohm on, equal to the bottom switch
XRqt quick_top divider_mid VSS sky130_fd_pr__res_high_po_0p35 l=7.7 $ 4.2 kohm source resistance with the bottom half, settles v_ref to 0.2 % in bias at ss
XRqb divider_mid quick_bottom VSS sky130_fd_pr__res_high_po_0p35 l=7.7 $ 4.2 kohm source resistance with the top half
XMqn quick_bottom fast_buf VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 90 ohm on, 1 % of the divider half

* filter
XRf1 divider_mid filter_mid VSS sky130_fd_pr__res_high_po_0p35 l=3400 $ with the divider's 225 kohm, corner below 4 khz at ff
XCf1 filter_mid VSS sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5 $ 15 pf, small enough for the fast divider to charge in bias
XRf2 filter_mid VREF VSS sky130_fd_pr__res_high_po_0p35 l=3630 $ corner below 4 khz at ff
XCf2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5 $ 15 pf, small enough for the fast divider to charge in bias

* filter bypass
XMb1n divider_mid fast_buf filter_mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, helps the pmos near mid-rail
XMb1p divider_mid fast_bar filter_mid VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, under 1 kohm at mid-rail at ss cold, 10 fc into 15 pf
XMb2n filter_mid fast_buf VREF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, helps the pmos near mid-rail
XMb2p filter_mid fast_bar VREF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, under 1 kohm at mid-rail at ss cold, 10 fc into 15 pf

* wire estimates
Cwen EN VSS 3f $ wire estimate
Cwfast FAST VSS 3f $ wire estimate
Cwenbar enable_bar VSS 2f $ wire estimate
Cwenbuf enable_buf VSS 4f $ wire estimate
Cwfastbar fast_bar VSS 4f $ wire estimate
Cwfastbuf fast_buf VSS 4f $ wire estimate
Cwstack fast_stack VSS 0.5f $ wire estimate
Cwbiasn bias_n VSS 3f $ wire estimate
Cwbiasp bias_p VSS 4f $ wire estimate
Cwdegen degen VSS 1f $ wire estimate
Cwstartg start_gate VSS 1f $ wire estimate
Cwstarts start_sense VSS 1f $ wire estimate
Cwstartt start_tail VSS 0.5f $ wire estimate
Cwsetg set_gate VSS 3f $ wire estimate
Cwsetl set_low VSS 1f $ wire estimate
Cwdivt divider_top VSS 1f $ wire estimate
Cwdivm divider_mid VSS 5f $ wire estimate
Cwdivb divider_bottom VSS 1f $ wire estimate
Cwquickt quick_top VSS 2f $ wire estimate
Cwquickb quick_bottom VSS 2f $ wire estimate
Cwfilt filter_mid VSS 10f $ wire estimate
Cwvref VREF VSS 20f $ wire estimate
Cwiref IREF VSS 10f $ wire estimate
Cwibuf IBUF VSS 10f $ wire estimate

.ends bias
