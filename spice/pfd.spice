.subckt pfd VDD VSS REF FB EN UP UPB DN DNB

* phase flops
xreference VDD VSS REF VDD up_q up_qb reset_n pfd_dff
xfeedback VDD VSS FB VDD dn_q dn_qb reset_n pfd_dff

* up outputs
XP1 up_inverted up_q VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the first design for matching, drives the pass gate and the driver behind it
XN1 up_inverted up_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet
XP2 up_matched VSS up_inverted VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate stands in for the third inverter of the complement path
XN2 up_matched VDD up_inverted VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with its pfet for one inverter delay
XP3 UP up_matched VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pump switch gate and its route, about 10 fF
XN3 UP up_matched VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet
XP4 upb_first up_q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its nfet partner's threshold spread set most of the up width spread at 0.42 um
XN4 upb_first up_q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
XP5 upb_second upb_first VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled with the first inverter
XN5 upb_second upb_first VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet
XP6 UPB upb_second VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the up driver
XN6 UPB upb_second VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet

* down outputs
XP7 dn_inverted dn_q VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the up path
XN7 dn_inverted dn_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the up path
XP8 dn_matched VSS dn_inverted VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up path
XN8 dn_matched VDD dn_inverted VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up path
XP9 DN dn_matched VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of the up path
XN9 DN dn_matched VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up path
XP10 dnb_first dn_q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up path
XN10 dnb_first dn_q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the up path
XP11 dnb_second dnb_first VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the up path
XN11 dnb_second dnb_first VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the up path
XP12 DNB dnb_second VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of the up path
XN12 DNB dnb_second VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the up path

* reset while both are up or while EN is low
XP13 enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, unit inverter
XN13 enable_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, unit inverter
XP14 reset_pull enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in series with the parallel pair, twice the unit width
XP15 reset_early up_q reset_pull VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in series with the enable pfet
XP16 reset_early dn_q reset_pull VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as its partner for equal up and down loads
XN14 reset_early up_q reset_up_first VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the unit width
XN15 reset_up_first dn_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its partner
XN16 reset_early dn_q reset_down_first VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrored stack, so up and down see the same gate load and order
XN17 reset_down_first up_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its partner
XN18 reset_early enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold, minimum width

* reset delay and driver
XP17 reset_late reset_early VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fanout of two into the reset driver
XN19 reset_late reset_early VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
XP18 reset_n reset_late VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp fall on eight reset gates, about 14 fF
XN20 reset_n reset_late VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet

Cwupq up_q VSS 1f $ wire estimate
Cwupqb up_qb VSS 0.5f $ wire estimate
Cwdnq dn_q VSS 1f $ wire estimate
Cwdnqb dn_qb VSS 0.5f $ wire estimate
Cwupinverted up_inverted VSS 0.5f $ wire estimate
Cwupmatched up_matched VSS 0.5f $ wire estimate
Cwupbfirst upb_first VSS 0.5f $ wire estimate
Cwupbsecond upb_second VSS 0.5f $ wire estimate
Cwdninverted dn_inverted VSS 0.5f $ wire estimate
Cwdnmatched dn_matched VSS 0.5f $ wire estimate
Cwdnbfirst dnb_first VSS 0.5f $ wire estimate
Cwdnbsecond dnb_second VSS 0.5f $ wire estimate
Cwup UP VSS 2f $ wire estimate
Cwupb UPB VSS 2f $ wire estimate
Cwdn DN VSS 2f $ wire estimate
Cwdnb DNB VSS 2f $ wire estimate
Cwreset reset_n VSS 2f $ wire estimate
Cwresetpull reset_pull VSS 0.2f $ wire estimate
Cwresetupfirst reset_up_first VSS 0.2f $ wire estimate
Cwresetdownfirst reset_down_first VSS 0.2f $ wire estimate
Cwenableb enable_b VSS 0.5f $ wire estimate
Cwresetearly reset_early VSS 0.5f $ wire estimate
Cwresetlate reset_late VSS 0.5f $ wire estimate
Cwref REF VSS 1f $ wire estimate
Cwfb FB VSS 1f $ wire estimate
Cwen EN VSS 1f $ wire estimate
.ends
