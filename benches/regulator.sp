regulator presets, preset settling, loop gain, supply rejection and dropout

.include ../spice/regulator.spice

VDD vdd 0 {vdd}
VQUIET quiet 0 {vdd}
VSS vss 0 0

* reference divider on a quiet supply
XRREF1 quiet vref vss sky130_fd_pr__res_high_po_0p35 l=200
XRREF2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=200
XCREF1 vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCREF2 vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ring supply current against v_reg, from the ring itself at this corner
* the sweep below runs it at v_low, v_mid and v_high and fits i = i_mid (v / v_mid)^n, and every
* ring equivalent in this deck takes its current or its slope from that fit
VRING_CAL vreg_cal 0 {0.65*vdd}
XVCO_CAL vdd vreg_cal vss vdd vss vss vss clock_cal vco
.ic v(xvco_cal.n1)=0
VRING_AMP ring_amp 0 1.3m
VRING_MID ring_mid 0 {0.65*vdd}
VRING_EXP ring_exp 0 3

* start-up, presets and cal release, with bias, idle pump and the fitted ring current
VEN en_source 0 dc {vdd} pulse(0 {vdd} 100n 100p 100p 1 2)
REN en_source en 1k
VFAST fast_source 0 dc 0 pulse(0 {vdd} 100n 100p 100p 1.6u 1)
RFAST fast_source fast 1k
XBIAS vdd vss en fast vref_bias iref ibuf bias
RUP vss up 1k
RDN vss dn 1k
RUPB vdd upb 1k
RDNB vdd dnb 1k
RT0 vss t0 1k
RT1 vss t1 1k
RT2 vss t2 1k
RT3 vss t3 1k
RT4 vdd t4 1k
XPUMP vdd vss dn dnb up upb iref ibuf vref_bias vcp t0 t1 t2 t3 t4 pump
VCAL cal_source 0 dc {vdd} pulse({vdd} 0 40u 100p 100p 1 2)
RCAL cal_source cal 1k
VP0 p0_source 0 dc 0 pulse(0 {vdd} 24.5u 100p 100p 6.4u 1)
RP0 p0_source p0 1k
VP1 p1_source 0 dc 0 pulse(0 {vdd} 8.1u 100p 100p 6.4u 1)
RP1 p1_source p1 1k
XREG vdd vss vref_bias vcp vreg cal p0 p1 en regulator
XFILTER vcp vreg vss loop_filter
BRING vreg vss i = v(ring_amp) * pow(max(v(vreg), 0) / v(ring_mid), v(ring_exp))
CWVREF vref_bias vss 10f
CWVCP vcp vss 10f
CWVREG vreg vss 1p

* loop gain, broken at the filter's v_reg side
* the second inductor and the source hold v_cp below v_reg at dc, where the pump would
XLOOP vdd vss vref vcp_loop vreg_loop vss vss vss vdd regulator
XFILTER_LOOP vcp_loop feedback vss loop_filter
LBREAK vreg_loop feedback 1G
CINJECT feedback inject 1
VINJECT inject 0 dc 0 ac 1
LHOLD feedback hold 1G
VHOLD hold vcp_loop {0.15*vdd}
RRING_LOOP vreg_loop vss 585
IRING_LOOP vss vreg_loop 1m
CWVREG_LOOP vreg_loop vss 1p

* supply rejection at v_mid
VDD_RIPPLE vdd_ripple 0 dc {vdd} ac 1
XPSRR vdd_ripple vss vref vcp_psrr vreg_psrr vss vss vss vdd_ripple regulator
XFILTER_PSRR vcp_psrr vreg_psrr vss loop_filter
LHOLD_PSRR vreg_psrr hold_psrr 1G
VHOLD_PSRR hold_psrr vcp_psrr {0.15*vdd}
RRING_PSRR vreg_psrr vss 234
IRING_PSRR vss vreg_psrr 2.5m
CWVREG_PSRR vreg_psrr vss 1p

* dropout at 4 mA with v_cp held low
XDROP vdd vss vref vss vreg_drop vss vss vss vdd regulator
IDROP vreg_drop vss 4m

.options method=trap klu

* convergence aid
* with the op-amp's enable the settled operating points failed their gmin and source stepping (at ss_hot
* from the start, at tt once a .nodeset was tried), and ngspice's fallback transient op then settles in the
* bias's zero-current state, where v_reg reads 25 to 37 mv; a 1 tohm shunt on every node lets the
* stepping converge, and moves v_mid by 0.05 mv (0.005 %)
.options rshunt=1e12
.control
let vdd_value = @vdd[dc]
set vdd_value = "$&vdd_value"
alter lbreak 1e-9
alter cinject 1e-15
alter lhold 1e-9
alter lhold_psrr 1e-9

* ring current at the three presets
let v_ring = 0.47 * $vdd_value
alter vring_cal dc = $&v_ring
tran 20p 40n 0 20p
meas tran ring_draw avg i(vring_cal) from=20n to=40n
set ring_low_ma = "$&ring_draw"
let v_ring = 0.65 * $vdd_value
alter vring_cal dc = $&v_ring
tran 20p 40n 0 20p
meas tran ring_draw avg i(vring_cal) from=20n to=40n
set ring_mid_ma = "$&ring_draw"
let v_ring = 0.8 * $vdd_value
alter vring_cal dc = $&v_ring
tran 20p 40n 0 20p
meas tran ring_draw avg i(vring_cal) from=20n to=40n
set ring_high_ma = "$&ring_draw"
let ring_low_ma = -1000 * $ring_low_ma
let ring_mid_ma = -1000 * $ring_mid_ma
let ring_high_ma = -1000 * $ring_high_ma
let ring_exponent = ln(ring_high_ma / ring_low_ma) / ln(0.8 / 0.47)
print ring_low_ma ring_mid_ma ring_high_ma ring_exponent
alter vring_cal dc = 0
alter lbreak 1G
alter cinject 1
alter lhold 1G
alter lhold_psrr 1G

* equivalents, small-signal resistance v / (n i) in parallel with the current that makes up i
let ring_amp_a = ring_mid_ma / 1000
let ring_mid_v = 0.65 * $vdd_value
alter vring_amp dc = $&ring_amp_a
alter vring_mid dc = $&ring_mid_v
alter vring_exp dc = $&ring_exponent
let value = 0.47 * $vdd_value / (ring_exponent * ring_low_ma / 1000)
set r_light = "$&value"
let value = (ring_exponent - 1) * ring_low_ma / 1000
set i_light = "$&value"
let value = 0.8 * $vdd_value / (ring_exponent * ring_high_ma / 1000)
set r_heavy = "$&value"
let value = (ring_exponent - 1) * ring_high_ma / 1000
set i_heavy = "$&value"
let value = 0.65 * $vdd_value / (ring_exponent * ring_mid_ma / 1000)
set r_mid = "$&value"
let value = (ring_exponent - 1) * ring_mid_ma / 1000
set i_mid = "$&value"
let value = -0.03 * $vdd_value
set hold_light = "$&value"
let value = 0.3 * $vdd_value
set hold_heavy = "$&value"
set i_ring_mid = "$&ring_amp_a"
alter rring_psrr r = $r_mid
alter iring_psrr dc = $i_mid

* presets, settled
op
let vreg_mid_v = v(vreg)
let vreg_mid_ratio = v(vreg)/v(vdd)
let vcp_offset_mv = 1000*(v(vcp) - v(vref_bias))
let dropout_v = v(vdd) - v(vreg_drop)
let i_quiescent_ua = 1e6 * (-i(vdd_ripple) - $i_ring_mid)
print vreg_mid_v vreg_mid_ratio vcp_offset_mv dropout_v i_quiescent_ua
set mid_v = "$&vreg_mid_v"
alter vp0 dc={vdd}
op
let vreg_low_v = v(vreg)
let vreg_low_ratio = v(vreg)/v(vdd)
print vreg_low_v vreg_low_ratio
set low_v = "$&vreg_low_v"
alter vp0 dc=0
alter vp1 dc={vdd}
op
let vreg_high_v = v(vreg)
let vreg_high_ratio = v(vreg)/v(vdd)
print vreg_high_v vreg_high_ratio
set high_v = "$&vreg_high_v"
alter vp1 dc=0

* light load, band 0 at v_low
alter rring_loop r = $r_light
alter iring_loop dc = $i_light
alter vhold dc = $hold_light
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

* heavy load, band 0 at v_high
alter rring_loop r = $r_heavy
alter iring_loop dc = $i_heavy
alter vhold dc = $hold_heavy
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

* close the broken loops for the transients, because their open copies drift and stop them
alter lbreak 1e-9
alter cinject 1e-15
alter lhold 1e-9
alter lhold_psrr 1e-9
let value = 0.15 * $vdd_value
alter vhold dc = $&value

* cold start with cal high from en, then v_high and v_low for 256 cycles each, then cal release
* bias ends at 1.7 us and preset at 8.1 us, and each change back to v_mid gets 10 us
alter ven dc=0
tran 10n 41u 0 10n
meas tran preset_end avg v(vreg) from=8.05u to=8.1u
meas tran high_end avg v(vreg) from=14.45u to=14.5u
meas tran low_end avg v(vreg) from=30.85u to=30.9u
meas tran mid_before avg v(vreg) from=39.5u to=40u
meas tran mid_after avg v(vreg) from=40.5u to=41u
let preset_err_pct = 100 * abs(preset_end - $mid_v) / $mid_v
let reach_high_err_pct = 100 * abs(high_end - $high_v) / $high_v
let reach_low_err_pct = 100 * abs(low_end - $low_v) / $low_v
let reach_err_pct = (reach_high_err_pct gt reach_low_err_pct) * reach_high_err_pct + (reach_high_err_pct le reach_low_err_pct) * reach_low_err_pct
let vreg_step_mv = 1000*(mid_after - mid_before)
print preset_err_pct reach_high_err_pct reach_low_err_pct reach_err_pct vreg_step_mv
.endc
.end
