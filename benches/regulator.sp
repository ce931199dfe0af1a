regulator presets, loop gain, supply rejection, dropout and cal release

.include ../spice/regulator.spice

VDD vdd 0 {vdd}
VQUIET quiet 0 {vdd}
VSS vss 0 0

* reference divider on a quiet supply
XRREF1 quiet vref vss sky130_fd_pr__res_high_po_0p35 l=200
XRREF2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=200
XCREF1 vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCREF2 vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* control inputs
VCAL cal_source 0 pulse({vdd} 0 150n 100p 100p 1u 2u)
RCAL cal_source cal 50
VP0 p0_source 0 0
RP0 p0_source p0 50
VP1 p1_source 0 0
RP1 p1_source p1 50

* presets and cal release, ring equivalent of 2.5 mA at v_mid with a 700 MHz component
XREG vdd vss vref vcp vreg cal p0 p1 regulator
XFILTER vcp vreg vss loop_filter
RRING vreg vss 234
IRING vss vreg dc 2.5m pulse(1.5m 3.5m 1n 300p 300p 414p 1428p)

* the ring itself in band 0, driving the level shifter
VBAND band_source 0 0
RB0 band_source b0 50
RB1 band_source b1 50
RB2 band_source b2 50
XREG_RING vdd vss vref vcp_ring vreg_ring cal p0 p1 regulator
XFILTER_RING vcp_ring vreg_ring vss loop_filter
XRING vreg_ring vss b0 b1 b2 ring_out ring
XSHIFT vdd vss ring_out clock level_shifter

* loop gain, broken at the filter's v_reg side
* the second inductor and the source hold v_cp 0.15 vdd below v_reg at dc, where the pump would
XLOOP vdd vss vref vcp_loop vreg_loop vss vss vss regulator
XFILTER_LOOP vcp_loop feedback vss loop_filter
LBREAK vreg_loop feedback 1G
CINJECT feedback inject 1
VINJECT inject 0 dc 0 ac 1
LHOLD feedback hold 1G
VHOLD hold vcp_loop {0.15*vdd}
RRING_LOOP vreg_loop vss 585
IRING_LOOP vss vreg_loop 1m

* supply rejection at v_mid and 2.5 mA
VDD_RIPPLE vdd_ripple 0 dc {vdd} ac 1
XPSRR vdd_ripple vss vref vcp_psrr vreg_psrr vss vss vss regulator
XFILTER_PSRR vcp_psrr vreg_psrr vss loop_filter
LHOLD_PSRR vreg_psrr hold_psrr 1G
VHOLD_PSRR hold_psrr vcp_psrr {0.15*vdd}
RRING_PSRR vreg_psrr vss 234
IRING_PSRR vss vreg_psrr 2.5m

* dropout at 4 mA with v_cp held low
XDROP vdd vss vref vss vreg_drop vss vss vss regulator
IDROP vreg_drop vss 4m

.control
op
let vreg_mid_v = v(vreg)
let vreg_mid_ratio = v(vreg)/v(vdd)
let vcp_offset_mv = 1000*(v(vcp) - v(vref))
let dropout_v = v(vdd) - v(vreg_drop)
let i_ring_ma = 1000*(v(vreg)/234 - 2.5m)
print vreg_mid_v vreg_mid_ratio vcp_offset_mv dropout_v i_ring_ma
alter VP0 dc={vdd}
op
let vreg_low_v = v(vreg)
let vreg_low_ratio = v(vreg)/v(vdd)
print vreg_low_v vreg_low_ratio
alter VP0 dc=0
alter VP1 dc={vdd}
op
let vreg_high_v = v(vreg)
let vreg_high_ratio = v(vreg)/v(vdd)
print vreg_high_v vreg_high_ratio
alter VP1 dc=0

* light load, 1 mA
ac dec 40 1e4 2e9
let loop = -v(vreg_loop)/v(feedback)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac bw_light_hz when loop_db=0
meas ac phase_light find loop_phase when loop_db=0
let psrr = db(v(vreg_psrr)/v(vdd_ripple))
meas ac psrr_100k_db find psrr at=1e5
meas ac psrr_1m_db find psrr at=1e6
meas ac psrr_5m_db find psrr at=5e6
set light_hz = "$&bw_light_hz"
set light_deg = "$&phase_light"
set rejection_100k = "$&psrr_100k_db"
set rejection_1m = "$&psrr_1m_db"
set rejection_5m = "$&psrr_5m_db"

* heavy load, 4 mA
alter RRING_LOOP r=146
alter IRING_LOOP dc=4m
ac dec 40 1e4 2e9
let loop = -v(vreg_loop)/v(feedback)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac bw_heavy_hz when loop_db=0
meas ac phase_heavy find loop_phase when loop_db=0

set heavy_hz = "$&bw_heavy_hz"
set heavy_deg = "$&phase_heavy"
let reg_bw_mhz = ($light_hz lt $heavy_hz) * $light_hz / 1e6 + ($light_hz ge $heavy_hz) * $heavy_hz / 1e6
let reg_pm_deg = 180 + ($light_deg lt $heavy_deg) * $light_deg + ($light_deg ge $heavy_deg) * $heavy_deg
let pm_light_deg = 180 + $light_deg
let pm_heavy_deg = 180 + $heavy_deg
let psrr_100k_db = $rejection_100k
let psrr_1m_db = $rejection_1m
let psrr_5m_db = $rejection_5m
let worst_low = (psrr_100k_db gt psrr_1m_db) * psrr_100k_db + (psrr_100k_db le psrr_1m_db) * psrr_1m_db
let psrr_db = (worst_low gt psrr_5m_db) * worst_low + (worst_low le psrr_5m_db) * psrr_5m_db
print pm_light_deg pm_heavy_deg reg_bw_mhz reg_pm_deg
print psrr_100k_db psrr_1m_db psrr_5m_db psrr_db

* close the broken loops for the transient, because their open copies drift and stop it
alter LBREAK 1e-9
alter CINJECT 1e-15
alter LHOLD 1e-9
alter LHOLD_PSRR 1e-9
tran 30p 350n
meas tran vreg_before avg v(vreg) from=110n to=148n
meas tran vreg_after avg v(vreg) from=310n to=350n
meas tran vreg_ripple_pp pp v(vreg) from=310n to=350n
let vreg_step_mv = 1000*(vreg_after - vreg_before)
let vreg_ripple_mv = 1000*vreg_ripple_pp
meas tran ring_before avg v(vreg_ring) from=110n to=148n
meas tran ring_after avg v(vreg_ring) from=310n to=350n
meas tran ring_ripple_pp pp v(vreg_ring) from=310n to=350n
meas tran ring_start when v(ring_out)=v(vreg_ring)/2 rise=50
meas tran ring_stop when v(ring_out)=v(vreg_ring)/2 rise=250
let vreg_step_ring_mv = 1000*(ring_after - ring_before)
let vreg_ripple_ring_mv = 1000*ring_ripple_pp
let ring_f_mhz = 200/(ring_stop - ring_start)/1e6
print vreg_step_mv vreg_ripple_mv vreg_step_ring_mv vreg_ripple_ring_mv ring_f_mhz
.endc
.end
