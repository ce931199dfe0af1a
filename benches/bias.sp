bias block testbench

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

Xbias vdd 0 en fast vref iref ibuf bias

* pump input loads
* the iref load sits on its own source, so the sweep below can lift it
XMiref iref iref iref_foot iref_foot sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Viref iref_foot 0 0
XMibuf ibuf ibuf ibuf_foot 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibuf ibuf_foot 0 0
Cvref_load vref 0 40f

.control
* settled state
op
let vref_v = v(vref)
let iref_ua = i(viref) * 1e6
let ibuf_ua = i(vibuf) * 1e6
let i_vdd_ua = -i(vsupply) * 1e6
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

* start-up with fast high, then fast low
tran 2n 4.6u 0 5n
let vref_error = abs(v(vref) - op1.vref_v) / op1.vref_v * 100
let vref_mv = v(vref) * 1000
let supply_ua = -i(vsupply) * 1e6
let supply_na = -i(vsupply) * 1e9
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

* iref against its node voltage
dc viref -0.7 0.7 0.01
let iref_sweep_ua = i(viref) * 1e6
meas dc iref_ua_at_0v4 find iref_sweep_ua when v(iref)=0.4
meas dc iref_ua_at_1v2 find iref_sweep_ua when v(iref)=1.2
let iref_span_pct = abs(iref_ua_at_1v2 - iref_ua_at_0v4) / op1.iref_ua * 100
print iref_span_pct
.endc

.end
