.subckt vco VDD VREG VSS EN B0 B1 B2 OUT

* ring stages
XMN1 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt for 0.8 v at ss, width sets 1.3 ma at v_mid
XMP1 n2 n1 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9 $ lvt minimum length, width balances the nmos at v_mid
XMN2 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt for 0.8 v at ss, width sets 1.3 ma at v_mid
XMP2 n3 n2 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9 $ lvt minimum length, width balances the nmos at v_mid
XMN3 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt for 0.8 v at ss, width sets 1.3 ma at v_mid
XMP3 n1 n3 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9 $ lvt minimum length, width balances the nmos at v_mid

* fixed node load
XCF1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 83 ff puts band 0 near 1.1 ghz at v_mid, tt
XCF2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 83 ff puts band 0 near 1.1 ghz at v_mid, tt
XCF3 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 83 ff puts band 0 near 1.1 ghz at v_mid, tt

* band capacitors and switches
XC10a n1 s10 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ one unit of 94 ff, a quarter of the node load
XMS10 s10 g0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow on purpose, its 60 ps rc evens out the band steps
XC11a n1 s11 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 1, one of two units
XC11b n1 s11 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 1, one of two units
XMS11 s11 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice bit 0 for the same rc
XC12a n1 s12 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC12b n1 s12 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC12c n1 s12 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC12d n1 s12 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XMS12 s12 g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ four times bit 0 for the same rc
XC20a n2 s20 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ one unit of 94 ff, a quarter of the node load
XMS20 s20 g0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow on purpose, its 60 ps rc evens out the band steps
XC21a n2 s21 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 1, one of two units
XC21b n2 s21 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 1, one of two units
XMS21 s21 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice bit 0 for the same rc
XC22a n2 s22 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC22b n2 s22 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC22c n2 s22 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC22d n2 s22 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XMS22 s22 g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ four times bit 0 for the same rc
XC30a n3 s30 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ one unit of 94 ff, a quarter of the node load
XMS30 s30 g0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow on purpose, its 60 ps rc evens out the band steps
XC31a n3 s31 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 1, one of two units
XC31b n3 s31 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 1, one of two units
XMS31 s31 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice bit 0 for the same rc
XC32a n3 s32 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC32b n3 s32 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC32c n3 s32 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XC32d n3 s32 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ bit 2, one of four units
XMS32 s32 g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ four times bit 0 for the same rc

* band gate buffers
* the switch gates swing to vreg, not vdd, because vdd ripple on the gates would
* modulate the switch resistance and reach the frequency past the regulator
XMBN0a gb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBP0a gb0 B0 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBN0b g0 gb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBP0b g0 gb0 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBN1a gb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBP1a gb1 B1 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBN1b g1 gb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBP1b g1 gb1 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBN2a gb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBP2a gb2 B2 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBN2b g2 gb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small
XMBP2b g2 gb2 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level, small

* output buffer and matching loads
XMON1 d1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the output buffer, equal load on every node
XMOP1 d1 n1 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the output buffer, equal load on every node
XMON2 d2 n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the output buffer, equal load on every node
XMOP2 d2 n2 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the output buffer, equal load on every node
XMON3 rout n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt drives the coupling capacitor at 0.8 v
XMOP3 rout n3 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt minimum length, twice the nmos

* level shifter on vdd, in its own n-well
* coupling and self bias
XCC rout x sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 ff, eight times the inverter input, passes about 0.9 of the swing
* the feedback resistor is split in two halves around the enable switch, whose channel then sits at a
* node that the first half has already filtered, so it conducts alike on both halves of the swing
XRFa y rf_mid VSS sky130_fd_pr__res_high_po_0p35 l=135 $ half of 250 kohm, 10 mhz high-pass corner and under 40 mv of feedback ripple at 450 mhz
XMRF rf_mid EN rf_end VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the feedback in power-down, 7 to 41 kohm at 0.7 to 0.8 v at ss and -40 c, but 530 kohm at 0.9 v
XRFb rf_end x VSS sky130_fd_pr__res_high_po_0p35 l=135 $ other half of 250 kohm

* enable
* en low opens the feedback and grounds the input node, so y rests at vdd and OUT at vss with no current
* in the shifter, the driver or the divider; en high lets the feedback settle x in about 15 ns
XMENP en_bar EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, static
XMENN en_bar EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMXD x en_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its 0.2 ff on x costs under 0.5 % of the coupled swing

* input inverter held at its trip point
XMN4 y x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its bias current flows all the time
XMP4 y x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular vt like the nmos for equal overdrive and a 50 % duty

* output inverter
* it is a scaled copy of the input inverter, so its threshold sits at the dc level of y
XMN5 OUT y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the input stage, drives the driver and the prescaler clock
XMP5 OUT y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the input stage, same ratio
.ends
