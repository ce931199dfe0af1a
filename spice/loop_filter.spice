.subckt loop_filter VCP VREG VSS
* zero branch
XR2a VCP nz VSS sky130_fd_pr__res_high_po_0p35 l=3.06 $ two 4.0k in parallel give 2.0k, bandwidth 1.4 MHz with 40 uA and the ring gain
XR2b VCP nz VSS sky130_fd_pr__res_high_po_0p35 l=3.06 $ second half of r2, long enough that the body and not the heads sets it
XC2a nz VREG sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6 $ eight 25 pF units give 200 pF, zero near 0.4 MHz
XC2b nz VREG sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6 $ unit of c2
XC2c nz VREG sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6 $ unit of c2
XC2d nz VREG sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6 $ unit of c2
XC2e nz VREG sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6 $ unit of c2
XC2f nz VREG sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6 $ unit of c2
XC2g nz VREG sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6 $ unit of c2
XC2h nz VREG sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6 $ unit of c2

* ripple branch
XR1 VCP np VSS sky130_fd_pr__res_high_po_0p35 l=1.05 $ 2.0k keeps the c1 branch damped, its zero near 20 MHz
XC1 np VREG sky130_fd_pr__cap_mim_m3_1 w=44.65 l=44.65 $ 4 pF, one fiftieth of c2, costs 2 degrees of margin

Cwnz nz VSS 40f $ wire estimate
Cwnp np VSS 4f $ wire estimate
.ends
