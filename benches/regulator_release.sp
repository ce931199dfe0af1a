regulator's cal release with the oscillator cell in band 0

.include ../spice/regulator.spice

VDD vdd 0 {vdd}
VQUIET quiet 0 {vdd}
VSS vss 0 0

* reference divider on a quiet supply
XRREF1 quiet vref vss sky130_fd_pr__res_high_po_0p35 l=200
XRREF2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=200
XCREF1 vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCREF2 vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* the oscillator cell on the regulator in band 0, cal falling at 400 ns
VBAND band_source 0 0
RB0 band_source b0 50
RB1 band_source b1 50
RB2 band_source b2 50
VCAL_RING cal_ring_source 0 pulse({vdd} 0 400n 100p 100p 1u 2u)
RCAL_RING cal_ring_source cal_ring 50
XREG_RING vdd vss vref vcp_ring vreg_ring cal_ring vss vss vdd regulator
XFILTER_RING vcp_ring vreg_ring vss loop_filter
RFEED vreg_ring ring_supply 1m
XVCO vdd ring_supply vss vdd b0 b1 b2 clock vco
CWVREG_RING vreg_ring vss 1p

.options method=trap klu
.control
let vdd_value = @vdd[dc]
set vdd_value = "$&vdd_value"

* cal release with the ring in band 0
* cal falls at 400 ns, because at ss and -40 c the preset takes about 300 ns to recover from the
* ring's start
tran 30p 600n
meas tran ring_before avg v(vreg_ring) from=350n to=398n
meas tran ring_after avg v(vreg_ring) from=560n to=600n
meas tran ring_ripple_pp pp v(vreg_ring) from=560n to=600n
let clock_threshold = $vdd_value / 2
meas tran ring_start when v(clock)=$&clock_threshold rise=1 td=450n
meas tran ring_stop when v(clock)=$&clock_threshold rise=101 td=450n
let vreg_step_ring_mv = 1000*(ring_after - ring_before)
let vreg_ripple_ring_mv = 1000*ring_ripple_pp
let ring_f_mhz = 100/(ring_stop - ring_start)/1e6
print vreg_step_ring_mv vreg_ripple_ring_mv ring_f_mhz
.endc
.end
