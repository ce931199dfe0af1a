.subckt duty VDD VSS EN CLK SWAP D0 D1 D2 D3 D4 D5 D6 CMP_CLK OUT

* averager of the pad clock
XAVG VSS CLK average duty_averager

* ratiometric string and tap tree
XMTOP top enb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61 $ about 0.15 kohm against the 80 kohm string, as the bottom switch so that code 64 stays at vdd/2
XMBOT bottom en_buf VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches the top switch, code 0 sits 4 mv above vss
XDAC VDD VSS bottom top tap D0 d0b D1 d1b D2 d2b D3 d3b D4 d4b D5 d5b D6 d6b duty_dac128
XCTAP tap VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 500 ff takes the comparator's kick, and with the tree sets the 250 ns a bit needs at ss

* code complements
XMID0N d0b D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMID0P d0b D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XMID1N d1b D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMID1P d1b D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XMID2N d2b D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMID2P d2b D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XMID3N d3b D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMID3P d3b D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XMID4N d4b D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMID4P d4b D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XMID5N d5b D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMID5P d5b D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XMID6N d6b D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMID6P d6b D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos

* input swap
XMISN swapb SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMISP swapb SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XSWP VDD VSS average tap SWAP swapb plus duty_mux
XSWN VDD VSS tap average SWAP swapb minus duty_mux

* enable and comparator clock
* the comparator evaluates while cmp_clk is low, so its decision is out half a cycle before the edge that reads it
XMIEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMIEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XMIBN en_buf enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMIBP en_buf enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static level, twice the nmos
XMCN1 evaluate CMP_CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ nor of the clock and enb, drives the tail and four precharge gates
XMCN2 evaluate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ holds the comparator in precharge while disabled
XMCP1 clock_up enb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pfets in series, each twice the nmos's share
XMCP2 evaluate CMP_CLK clock_up VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as its series partner
XCMP VDD VSS en_buf evaluate plus minus OUT duty_comparator

Cwclk CLK VSS 8f $ wire estimate, branch from the pad route; with xra1 the monitor loads the pad by 9 ff
Cwaverage average VSS 4f $ wire estimate, across to the swap
Cwtop top VSS 2f $ wire estimate
Cwbottom bottom VSS 2f $ wire estimate
Cwtap tap VSS 4f $ wire estimate, across to the swap
Cwplus plus VSS 2f $ wire estimate
Cwminus minus VSS 2f $ wire estimate
Cwevaluate evaluate VSS 3f $ wire estimate
Cwen EN VSS 2f $ wire estimate
Cwenb enb VSS 3f $ wire estimate
Cwswap SWAP VSS 2f $ wire estimate
Cwswapb swapb VSS 2f $ wire estimate
Cwcmp CMP_CLK VSS 2f $ wire estimate
.ends

* two-section rc averager of the pad clock
.subckt duty_averager VSS CLK AVERAGE
* two sections of about 20 ns each leave 0.04 % of vdd of 560 mhz ripple at most, and the slow pole near
* 100 ns settles a new duty well inside the 16 reference cycles before a conversion
XRA1 CLK mid VSS sky130_fd_pr__res_high_po_0p35 l=65 $ 65 kohm, the only part on the pad, 1.2 ff of its body on that end
XCA1 mid VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 300 ff, first pole with the 65 kohm
XRA2 mid AVERAGE VSS sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm, second section
XCA2 AVERAGE VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pf, holds the comparator's kickback under 1 mv
Cwmid mid VSS 2f $ wire estimate
.ends

* clocked comparator: strongarm stage and nor latch
.subckt duty_comparator VDD VSS EN EVALUATE PLUS MINUS OUT
XMTAIL tail EVALUATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the sources low at once, so the pair decides at its full gate drive
XMINP p PLUS tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps 40 % of 1.71 v above threshold at ss, wide for a decision in 2 ns there
XMINN q MINUS tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the other input, its offset is cancelled by the swap
XMLN1 x y p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled nmos
XMLN2 y x q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled nmos
XMLP1 x y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ cross-coupled pmos
XMLP2 y x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ cross-coupled pmos
XMRX x EVALUATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
XMRY y EVALUATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
XMRP p EVALUATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharges the input drains so no charge is left from the last decision
XMRQ q EVALUATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharges the input drains so no charge is left from the last decision

* buffers of the two sides
* the latch's gates load x and y by its state, which biased the next decision toward the last one, so
* each side drives one inverter that loads it the same whatever the latch holds
XMXN xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the only load on x
XMXP xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, trips below mid-rail so xb waits for x to fall well
XMYN yb y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on x
XMYP yb y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on x

* nor set-reset latch, holds the decision through the precharge half
XMSN1 held_b xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of xb and held
XMSN2 held_b held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of xb and held
XMSP1 set_up xb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, three times the nmos
XMSP2 held_b held set_up VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series partner
XMRN1 held yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of yb, held_b and the disable
XMRN2 held held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of yb, held_b and the disable
XMRN3 held enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds out low while disabled, so the latch never rests at its balance point
XMRP1 reset_up yb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.68 ps=3.68 $ three in series, four times the nmos
XMRP2 reset_mid held_b reset_up VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.68 ps=3.68 $ series partner
XMRP3 held enb reset_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.68 ps=3.68 $ series partner
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverse of the enable
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ twice the nmos

* output buffer
* x falls when plus is above minus, which sets held, so out follows held
XMON1 held_n held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the latch
XMOP1 held_n held VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ twice the nmos
XMON2 OUT held_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the route to pll_ctrl
XMOP2 OUT held_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos

Cwtail tail VSS 1f $ wire estimate
Cwp p VSS 1f $ wire estimate
Cwq q VSS 1f $ wire estimate
Cwx x VSS 1.5f $ wire estimate
Cwy y VSS 1.5f $ wire estimate
Cwxb xb VSS 1f $ wire estimate
Cwyb yb VSS 1f $ wire estimate
Cwheld held VSS 1f $ wire estimate
Cwheldb held_b VSS 1f $ wire estimate
Cwheldn held_n VSS 1f $ wire estimate
Cwout OUT VSS 20f $ wire estimate, route to pll_ctrl
.ends

* transmission-gate 2:1 selector, A while S is low
.subckt duty_mux VDD VSS A B S SB OUT
XMAN A SB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, since at mid-rail and ss the body effect leaves a standard nmos nearly off
XMAP A S OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at its minimum length, carries the upper half
XMBN B S OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the a side
XMBP B SB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the a side
Cwout OUT VSS 0.5f $ wire estimate
.ends

* resistor string with its tap tree, built by halves
* tap c is the bottom of unit c, c/128 of the string, so code 0 is the bottom itself
.subckt duty_dac2 VDD VSS LO HI OUT S0 S0B
XRLO LO middle VSS sky130_fd_pr__res_high_po_2p85 l=4.25 $ unit of 625 ohm, 2.85 um wide so the heads match
XRHI middle HI VSS sky130_fd_pr__res_high_po_2p85 l=4.25 $ unit of 625 ohm
XSEL VDD VSS LO middle S0 S0B OUT duty_mux
Cwmiddle middle VSS 0.5f $ wire estimate
.ends

.subckt duty_dac4 VDD VSS LO HI OUT S0 S0B S1 S1B
XLOW VDD VSS LO middle low S0 S0B duty_dac2
XHIGH VDD VSS middle HI high S0 S0B duty_dac2
XSEL VDD VSS low high S1 S1B OUT duty_mux
Cwmiddle middle VSS 0.5f $ wire estimate
.ends

.subckt duty_dac8 VDD VSS LO HI OUT S0 S0B S1 S1B S2 S2B
XLOW VDD VSS LO middle low S0 S0B S1 S1B duty_dac4
XHIGH VDD VSS middle HI high S0 S0B S1 S1B duty_dac4
XSEL VDD VSS low high S2 S2B OUT duty_mux
Cwmiddle middle VSS 0.5f $ wire estimate
.ends

.subckt duty_dac16 VDD VSS LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B
XLOW VDD VSS LO middle low S0 S0B S1 S1B S2 S2B duty_dac8
XHIGH VDD VSS middle HI high S0 S0B S1 S1B S2 S2B duty_dac8
XSEL VDD VSS low high S3 S3B OUT duty_mux
Cwmiddle middle VSS 1f $ wire estimate
.ends

.subckt duty_dac32 VDD VSS LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B
XLOW VDD VSS LO middle low S0 S0B S1 S1B S2 S2B S3 S3B duty_dac16
XHIGH VDD VSS middle HI high S0 S0B S1 S1B S2 S2B S3 S3B duty_dac16
XSEL VDD VSS low high S4 S4B OUT duty_mux
Cwmiddle middle VSS 1f $ wire estimate
Cwlow low VSS 1f $ wire estimate
Cwhigh high VSS 1f $ wire estimate
.ends

.subckt duty_dac64 VDD VSS LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B
XLOW VDD VSS LO middle low S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B duty_dac32
XHIGH VDD VSS middle HI high S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B duty_dac32
XSEL VDD VSS low high S5 S5B OUT duty_mux
Cwmiddle middle VSS 1f $ wire estimate
Cwlow low VSS 2f $ wire estimate
Cwhigh high VSS 2f $ wire estimate
.ends

.subckt duty_dac128 VDD VSS LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B S6 S6B
XLOW VDD VSS LO middle low S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B duty_dac64
XHIGH VDD VSS middle HI high S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B duty_dac64
XSEL VDD VSS low high S6 S6B OUT duty_mux
Cwmiddle middle VSS 1f $ wire estimate
Cwlow low VSS 3f $ wire estimate
Cwhigh high VSS 3f $ wire estimate
.ends
