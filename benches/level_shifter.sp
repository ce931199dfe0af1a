level shifter duty and toggling at 450 and 960 MHz, 0.8 V and 1.5 V input swing

VDD vdd 0 {vdd}
VDRIVER vdd_driver 0 {vdd}

* ring-side clock through 50 ohm, edges of 100 ps
VIN in_source 0 pulse(0 0.8 0 100p 100p 1n 2.222n)
RIN in_source in 50

XSHIFT vdd 0 in clk level_shifter

* next stages: the output driver with its pad, and the prescaler clock input
XDRIVER vdd_driver 0 clk pad driver
CPAD pad 0 1p
XMPRE_N pre clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRE_P pre clk vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap
.control
set noaskquit
let vdd_value = @vdd[dc]
let vth = vdd_value / 2
compose frequencies values 450e6 450e6 960e6 960e6 720e6
compose swings values 0.8 1.5 0.8 1.5 1.17
let duty_all = vector(4)
let toggles = 1
let point = 0

* the first 60 ns let the self-bias settle, because r times c is about 16 ns
foreach name 450_low 450_high 960_low 960_high 720_mid
  let period = 1 / frequencies[point]
  let width = period / 2 - 100e-12
  let swing = swings[point]
  alter @vin[pulse] = [ 0 $&swing 0 100p 100p $&width $&period ]
  let step = period / 100
  let stop = 60e-9 + 24 * period
  tran $&step $&stop 0 $&step

  meas tran rise_a when v(clk)=$&vth rise=2 td=60n
  meas tran fall_a when v(clk)=$&vth fall=2 td=60n
  meas tran rise_b when v(clk)=$&vth rise=22 td=60n
  meas tran high_v max v(clk) from=60n
  meas tran low_v min v(clk) from=60n
  meas tran supply avg i(vdd) from=$&rise_a to=$&rise_b

  let high_time = fall_a - rise_a
  if high_time < 0
    let high_time = high_time + period
  end
  let measured_period = (rise_b - rise_a) / 20
  let duty = 100 * high_time / measured_period
  let f_mhz = 1e-6 / measured_period
  let i_ua = -supply * 1e6
  if high_v < 0.9 * vdd_value
    let toggles = 0
  end
  if low_v > 0.1 * vdd_value
    let toggles = 0
  end
  if abs(measured_period / period - 1) > 0.01
    let toggles = 0
  end
  echo "f_out_{$name}_mhz = $&f_mhz"
  echo "duty_{$name}_pct = $&duty"
  echo "i_vdd_{$name}_ua = $&i_ua"
  if point < 4
    let duty_all[point] = duty
  end
  let point = point + 1
end

let duty_min_pct = vecmin(duty_all)
let duty_max_pct = vecmax(duty_all)
let power_720_mw = i_ua * vdd_value * 1e-3
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "toggles = $&toggles"
echo "power_720_mw = $&power_720_mw"
.endc
.end
