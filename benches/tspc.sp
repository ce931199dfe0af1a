tspc_dff as a toggle flop at 1.2 GHz and at 40 MHz

vsupply vdd 0 {vdd}

* fast clock
vfast fast_source 0 pulse(0 {vdd} 0.2n 100p 100p 316.7p 833.3p)
rfast fast_source fast_clk 50
xfast vdd 0 fast_clk fast_qb fast_q fast_qb vdd tspc_dff
xfast_load_p fast_load fast_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_load_n fast_load fast_q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cfast_load fast_load 0 2f

* reference rate clock
vslow slow_source 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
rslow slow_source slow_clk 50
xslow vdd 0 slow_clk slow_qb slow_q slow_qb vdd tspc_dff
xslow_load_p slow_load slow_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslow_load_n slow_load slow_q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cslow_load slow_load 0 2f

* data held low shows the edge dip of QB
xhold vdd 0 fast_clk 0 hold_q hold_qb vdd tspc_dff
chold hold_q 0 3f

* reset asserted between 40 and 60 ns
vreset reset_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd})
rreset reset_source reset 50
xreset vdd 0 slow_clk reset_qb reset_q reset_qb reset tspc_dff
creset reset_q 0 3f

.control
tran 2p 130n
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2

* output frequency
meas tran fast_start when v(fast_q)=$&half rise=5
meas tran fast_stop when v(fast_q)=$&half rise=15
let f_out_mhz = 10/(fast_stop-fast_start)/1e6

* clock to q, both edges
let period = 833.3e-12
meas tran clock_edge when v(fast_clk)=$&half rise=10
meas tran q_rise when v(fast_q)=$&half rise=1 td=$&clock_edge
meas tran q_fall when v(fast_q)=$&half fall=1 td=$&clock_edge
let rise_delay = q_rise-clock_edge
let fall_delay = q_fall-clock_edge
let clk_to_q_rise_ps = (rise_delay - period*(rise_delay gt period))*1e12
let clk_to_q_fall_ps = (fall_delay - period*(fall_delay gt period))*1e12
let clk_to_q_ps = clk_to_q_rise_ps
if clk_to_q_fall_ps gt clk_to_q_rise_ps
  let clk_to_q_ps = clk_to_q_fall_ps
end
meas tran hold_qb_dip_v min v(hold_qb) from=5n to=20n
meas tran hold_q_bump_v max v(hold_q) from=5n to=20n

* slow clock hold
meas tran slow_start when v(slow_q)=$&half rise=1
meas tran slow_stop when v(slow_q)=$&half rise=3
let slow_f_out_mhz = 2/(slow_stop-slow_start)/1e6
meas tran slow_q_high_min_v min v(slow_q) from=52n to=75.9n
meas tran slow_q_low_max_v max v(slow_q) from=77n to=100.9n
meas tran slow_qb_high_min_v min v(slow_qb) from=77n to=100.9n

* reset
meas tran reset_q_max_v max v(reset_q) from=42n to=60n
meas tran reset_qb_min_v min v(reset_qb) from=42n to=60n
meas tran reset_restart when v(reset_q)=$&half rise=1 td=60.1n
let reset_restart_ns = reset_restart*1e9

print f_out_mhz clk_to_q_ps clk_to_q_rise_ps clk_to_q_fall_ps slow_f_out_mhz reset_restart_ns
.endc
.end
