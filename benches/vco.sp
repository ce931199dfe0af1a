oscillator cell, band 0 at 0.80 VDD, loaded as in pll_core

.include ../spice/tspc_dff.spice
.include ../spice/divider.spice
.include ../spice/driver.spice

VDD vdd 0 {vdd}

* v_reg from a source through 1 ohm
VREG vreg_source 0 {0.8 * vdd}
RREG vreg_source vreg 1

* band 0
VB0 b0_source 0 0
RB0 b0_source b0 50
VB1 b1_source 0 0
RB1 b1_source b1 50
VB2 b2_source 0 0
RB2 b2_source b2 50

* divider at n = 18 and the pad driver, both on clk
VN1 d1_source 0 {vdd}
RN1 d1_source d1 1k
VN4 d4_source 0 {vdd}
RN4 d4_source d4 1k
RN0 d0 0 1k
RN2 d2 0 1k
RN3 d3 0 1k
XVCO vdd vreg 0 vdd b0 b1 b2 clk vco
Cwclk clk 0 10f
XDIVIDER vdd 0 clk d0 d1 d2 d3 d4 fb divider
XDRIVER vdd 0 clk pad driver
CPAD pad 0 1p

* the run starts from zero with one ring node held low, because the divider's flops leave the
* operating point unsolvable at some corners
.ic v(xvco.n1)=0

.options method=trap
.control
set noaskquit
let vdd_value = @vdd[dc]
let vth = vdd_value / 2
tran 10p 60n 0 10p uic

* the level shifter's self-bias settles in about 40 ns
meas tran first_rise when v(clk)=$&vth rise=1 td=40n
meas tran last_rise when v(clk)=$&vth rise=11 td=40n
meas tran high_v max v(clk) from=40n
meas tran low_v min v(clk) from=40n
let f_high_mhz = 10 / (last_rise - first_rise) / 1e6
let swing_ratio = (high_v - low_v) / vdd_value
echo "f_high_mhz = $&f_high_mhz"
echo "swing_ratio = $&swing_ratio"
.endc
.end
