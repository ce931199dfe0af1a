.subckt pump VDD VSS UP UPB DN DNB IREF IBUF VREF VCP T0 T1 T2 T3 T4

* current trim
* a group of units is the unit repeated by m, because the kit's threshold depends on the total width and
* on nf, and mult scales the group's mismatch as that of so many units
XMN27 trimmid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmn1, so the bias block's iref output sits where it did
XMN28 IREF ncascode trimmid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmn2
XMN29 copytrim IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, copies the 10 uA into the pmos diode
XMN30 trimgate ncascode copytrim VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same vds as the iref diode
XMP15 trimgate trimgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32 $ diode of 32 units, 10 uA
XMP16 trimfixed trimgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 $ 16 units always on, t = 16
XMP17 trim0 trimgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 0.3125 uA, gm/i near 9 per volt
XMP18 trim1 trimgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ 2 units
XMP19 trim2 trimgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ 4 units
XMP20 trim3 trimgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 units
XMP21 trim4 trimgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 $ 16 units
* the switches sit in the drains of saturated units, so their resistance sets no current, and each is as
* wide as its units need for the same drop
XMN31 refgate VDD trimfixed VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ always on, gives the fixed units the switched units' drop
XMN32 refgate T0 trim0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 mv at 0.31 uA
XMN33 refgate T1 trim1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice t0
XMN34 refgate T2 trim2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times t0
XMN35 refgate T3 trim3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight times t0
XMN36 refgate T4 trim4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sixteen times t0

* reference and dn sink
XMN1 refmid refgate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, 10 uA at vov near 0.12 V, 32 um2 for matching
XMN2 refgate ncascode refmid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the sink cascode, so both units see the same vds
XMN3 sinkmid refgate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, four make 40 uA
XMN4 sinkmid refgate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, four make 40 uA
XMN5 sinkmid refgate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, four make 40 uA
XMN6 sinkmid refgate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, four make 40 uA
XMN7 sinkout ncascode sinkmid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.12 V at 40 uA
XMN8 VCP DN sinkout VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ its channel charge balances the pmos switch's at tt
XMN9 dump DNB sinkout VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ same as the vcp switch

* up source
XMN10 copymid refgate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, 10 uA into the pmos mirror
XMN11 pgate ncascode copymid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the sink cascode
XMP1 pmirrormid pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit, vov near 0.15 V at 10 uA, 80 um2 for matching
XMP2 pgate pcascode pmirrormid VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of the source cascode
XMP3 sourcemid pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit, four make 40 uA
XMP4 sourcemid pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit, four make 40 uA
XMP5 sourcemid pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit, four make 40 uA
XMP6 sourcemid pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit, four make 40 uA
XMP7 sourceout pcascode sourcemid VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt and short for headroom at vcp = 1.2 V
XMP8 VCP UPB sourceout VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt so that it still conducts at vcp = 0.6 V
XMP9 dump UP sourceout VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the vcp switch

* cascode gates
XMN12 IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 10 uA
XMN13 pcascode IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 5 uA
XMP10 pcascode pcascode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, leaves about 0.3 V across the sources
XMP11 ncascode pcascode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the 5 uA
XMN14 ncascode ncascode VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ weak, leaves about 0.2 V across the sinks

* dump buffer
XMN15 buftail IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, two make the 20 uA tail
XMN16 buftail IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, two make the 20 uA tail
XMN17 bufdrive VREF buftail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt keeps the tail saturated at vref = 0.855 V, wide for offset, and no wider, because its gate-drain overlap couples vdd into vref
XMN18 bufmirror dump buftail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the vref input
XMP12 bufmirror bufmirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ l = 1 for matching, w sets its vsg at the output device's
XMP13 bufdrive bufmirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as the diode load
XMP14 dump bufdrive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 80 uA at about the diode load's vsg
XMN19 dump IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, eight make 80 uA, half of it spare when sinking
XMN20 dump IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, eight make 80 uA, half of it spare when sinking
XMN21 dump IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, eight make 80 uA, half of it spare when sinking
XMN22 dump IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, eight make 80 uA, half of it spare when sinking
XMN23 dump IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, eight make 80 uA, half of it spare when sinking
XMN24 dump IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, eight make 80 uA, half of it spare when sinking
XMN25 dump IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, eight make 80 uA, half of it spare when sinking
XMN26 dump IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, eight make 80 uA, half of it spare when sinking
XC1 bufdrive bufcomp sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF for the wider input pair, unity gain near 40 MHz
XR1 bufcomp dump VSS sky130_fd_pr__res_high_po_0p35 l=5.5 $ about 6.4 kohm, its zero near the output pole wins back the phase of the load mirror's pole
XC2 dump VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF carries a 1 ns step before the buffer answers

* wire estimates
Cwiref IREF VSS 3f $ wire estimate
Cwrefgate refgate VSS 4f $ wire estimate
Cwtrimmid trimmid VSS 1f $ wire estimate
Cwcopytrim copytrim VSS 1f $ wire estimate
Cwtrimgate trimgate VSS 8f $ wire estimate, across the 79 units
Cwtrimfixed trimfixed VSS 2f $ wire estimate
Cwtrim0 trim0 VSS 1f $ wire estimate
Cwtrim1 trim1 VSS 1f $ wire estimate
Cwtrim2 trim2 VSS 1f $ wire estimate
Cwtrim3 trim3 VSS 2f $ wire estimate
Cwtrim4 trim4 VSS 2f $ wire estimate
Cwt0 T0 VSS 2f $ wire estimate
Cwt1 T1 VSS 2f $ wire estimate
Cwt2 T2 VSS 2f $ wire estimate
Cwt3 T3 VSS 2f $ wire estimate
Cwt4 T4 VSS 2f $ wire estimate
Cwibuf IBUF VSS 4f $ wire estimate
Cwrefmid refmid VSS 1f $ wire estimate
Cwsinkmid sinkmid VSS 3f $ wire estimate
Cwsinkout sinkout VSS 2f $ wire estimate
Cwcopymid copymid VSS 1f $ wire estimate
Cwpgate pgate VSS 4f $ wire estimate
Cwpmirrormid pmirrormid VSS 1f $ wire estimate
Cwsourcemid sourcemid VSS 4f $ wire estimate
Cwsourceout sourceout VSS 2f $ wire estimate
Cwpcascode pcascode VSS 3f $ wire estimate
Cwncascode ncascode VSS 4f $ wire estimate
Cwdump dump VSS 6f $ wire estimate
Cwbuftail buftail VSS 2f $ wire estimate
Cwbufdrive bufdrive VSS 2f $ wire estimate
Cwbufmirror bufmirror VSS 2f $ wire estimate
Cwbufcomp bufcomp VSS 1f $ wire estimate
Cwvcp VCP VSS 4f $ wire estimate
Cwvref VREF VSS 3f $ wire estimate
.ends

