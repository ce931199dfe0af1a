oscillator cell output duty and swing at its slowest, middle and fastest settings

.include ../spice/tspc_dff.spice
.include ../spice/divider.spice
.include ../spice/driver.spice

VDD vdd 0 {vdd}
VSHIFT vdd_shift 0 {vdd}

* v_reg from a source through 1 ohm
VREG vreg_source 0 {0.47 * vdd}
RREG vreg_source vreg 1
VB0 b0_source 0 {vdd}
RB0 b0_source b0 50
VB1 b1_source 0 {vdd}
RB1 b1_source b1 50
VB2 b2_source 0 {vdd}
RB2 b2_source b2 50

* divider at n = 18 and the pad driver on clk, as in pll_core
VD1 d1_source 0 {vdd}
RD1 d1_source d1 1k
VD4 d4_source 0 {vdd}
RD4 d4_source d4 1k
RD0 d0 0 1k
RD2 d2 0 1k
RD3 d3 0 1k
XVCO vdd_shift vreg 0 vdd_shift b0 b1 b2 clk vco
Cwclk clk 0 10f
XDIVIDER vdd 0 clk d0 d1 d2 d3 d4 fb divider
XDRIVER vdd 0 clk pad driver
CPAD pad 0 1p

* every run starts from zero with one ring node held low, because the divider's flops leave the
* operating point unsolvable at some corners
.ic v(xvco.n1)=0

.options method=trap klu
.control
set noaskquit
let vdd_value = @vdd[dc]
let vth = vdd_value / 2
compose fractions values 0.47 0.65 0.8
compose band_levels values 1 0 0
compose steps values 40e-12 16e-12 10e-12
compose stops values 75e-9 60e-9 60e-9
let duty_all = vector(3)
let toggles = 1
let point = 0

* band 7 at v_low, band 4 at v_mid and band 0 at v_high
* the level shifter's self-bias settles in about 40 ns
foreach name slowest middle fastest
  let v_reg = fractions[point] * vdd_value
  let b_low = band_levels[point] * vdd_value
  let step = steps[point]
  let stop = stops[point]
  alter vreg dc = $&v_reg
  alter vb0 dc = $&b_low
  alter vb1 dc = $&b_low
  if point = 2
    alter vb2 dc = 0
  end
  tran $&step $&stop 0 $&step uic

  meas tran rise_a when v(clk)=$&vth rise=2 td=40n
  meas tran fall_a when v(clk)=$&vth fall=1 td=$&rise_a
  meas tran rise_b when v(clk)=$&vth rise=3 td=40n
  meas tran high_v max v(clk) from=40n
  meas tran low_v min v(clk) from=40n
  meas tran supply avg i(vshift) from=$&rise_a to=$&rise_b

  let period = rise_b - rise_a
  let duty = 100 * (fall_a - rise_a) / period
  let f_mhz = 1e-6 / period
  let i_ua = -supply * 1e6
  if high_v < 0.9 * vdd_value
    let toggles = 0
  end
  if low_v > 0.1 * vdd_value
    let toggles = 0
  end
  echo "f_{$name}_mhz = $&f_mhz"
  echo "duty_{$name}_pct = $&duty"
  echo "i_vdd_{$name}_ua = $&i_ua"
  let duty_all[point] = duty
  let point = point + 1
end

let duty_min_pct = vecmin(duty_all)
let duty_max_pct = vecmax(duty_all)
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "toggles = $&toggles"
.endc
.end
