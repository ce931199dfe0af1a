bias block testbench

.include ../spice/regulator.spice

* supply with ripple source
Vsupply vdd_source 0 {vdd}
Vripple vdd_source vdd_ripple dc 0 ac 1 sin(0 0 100k)
Rsupply vdd_ripple vdd 0.5

* logic drivers
* the dc values give the settled state for op and ac, the pulses give the start-up for tran
Ven en_source 0 dc {vdd} pulse(0 {vdd} 1u 100p 100p 1 2)
Ren en_source en 1k
Vfast fast_source 0 dc 0 pulse(0 {vdd} 1u 100p 100p 1.6u 10)
Rfast fast_source fast 1k

* the bias block's own supply current is read through vbias
Vbias vdd vdd_bias 0
Xbias vdd_bias 0 en fast vref iref ibuf bias

* pump as in pll_core with PUMP_EN low, both currents dumped, at the nominal trim t = 32
* the series sources read IREF and IBUF, and the sweep below lifts the iref pin through viref
Viref iref iref_pump 0
Vibuf ibuf ibuf_pump 0
Rup 0 up 1k
Rdn 0 dn 1k
Rupb vdd upb 1k
Rdnb vdd dnb 1k
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 0 t2 1k
Rt3 0 t3 1k
Rt4 vdd t4 1k
Xpump vdd 0 dn dnb up upb iref_pump ibuf_pump vref vcp t0 t1 t2 t3 t4 pump

* regulator with cal low, filter and the ring's supply current
* the ring draws 1.32 ma at v_mid at tt and rises as v_reg to the power 3.4, from the regulator bench's fit
Vcal cal_source 0 0
Rcal cal_source cal 1k
Rp0 0 p0 1k
Rp1 0 p1 1k
Xregulator vdd 0 vref vcp vreg cal p0 p1 en regulator
Xfilter vcp vreg 0 loop_filter
Bring vreg 0 i = 1.32m * pow(max(v(vreg), 0) / (0.65 * {vdd}), 3.4)

* dc hold
* the integrator has no dc path, so an inductor holds v_reg 0.15 vdd above v_cp, as the loop would
* the switch opens the hold for the start-up transient
Lhold vreg hold 1G
Vhold hold hold_switch {0.15*vdd}
Shold hold_switch vcp hold_control 0 hold_model
Vhold_control hold_control 0 1
.model hold_model sw vt=0.5 vh=0.1 ron=1 roff=1e12

* pll_core wire loads on the shared nets
Cwvref vref 0 10f
Cwvcp vcp 0 10f
Cwvreg vreg 0 1p

.options klu
.control
* settled state
op
let vref_v = v(vref)
let iref_ua = i(viref) * 1e6
let ibuf_ua = i(vibuf) * 1e6
let i_vdd_ua = i(vbias) * 1e6
let iref_node_v = v(iref)
let ibuf_node_v = v(ibuf)
let vref_ratio = v(vref) / v(vdd)
let rset_drop_v = v(xbias.set_gate) - v(xbias.set_low)
print vref_v vref_ratio iref_ua ibuf_ua i_vdd_ua iref_node_v ibuf_node_v rset_drop_v

* supply ripple
ac dec 20 100k 5meg
let ripple = abs(v(vref)) * 1000
meas ac ripple_100k_mv_per_v find ripple at=100k
meas ac ripple_5meg_mv_per_v find ripple at=5meg
meas ac ripple_mv_per_v max ripple

* start-up from cold with cal high, as the sequencer holds it through bias and preset
alter ven dc=0
alter vcal dc={vdd}
alter vhold_control dc=0
tran 2n 4.6u 0 5n
let vref_error = abs(v(vref) - op1.vref_v) / op1.vref_v * 100
let vref_mv = v(vref) * 1000
let supply_ua = i(vbias) * 1e6
let supply_na = i(vbias) * 1e9
let ibuf_level = i(vibuf) / (op1.ibuf_ua * 1e-6)
meas tran vref_err_pct find vref_error at=2.6u
meas tran vref_fast_mv find vref_mv at=2.59u
meas tran vref_slow_mv find vref_mv at=3.6u
meas tran vref_high_mv max vref_mv from=2.59u to=3.6u
meas tran vref_low_mv min vref_mv from=2.59u to=3.6u
let vref_step_mv = abs(vref_slow_mv - vref_fast_mv)
let vref_range_mv = vref_high_mv - vref_low_mv
print vref_step_mv vref_range_mv
meas tran i_vdd_fast_ua avg supply_ua from=2.3u to=2.5u
meas tran i_vdd_off_na find supply_na at=0.9u
meas tran start_time when ibuf_level=0.9 rise=1
let start_ns = (start_time - 1u) * 1e9
print start_ns
meas tran ibuf_ratio_end find ibuf_level at=4.5u

* iref against its node voltage, with the settled state back
alter ven dc={vdd}
alter vcal dc=0
alter vhold_control dc=1
dc viref -0.5 0.7 0.01
let iref_sweep_ua = i(viref) * 1e6
meas dc iref_ua_at_0v4 find iref_sweep_ua when v(iref)=0.4
meas dc iref_ua_at_1v2 find iref_sweep_ua when v(iref)=1.2
let iref_span_pct = abs(iref_ua_at_1v2 - iref_ua_at_0v4) / op1.iref_ua * 100
print iref_span_pct
.endc

.end
