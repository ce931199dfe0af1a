divider over N 14 to 18 at 720 MHz and 960 MHz

.include ../spice/divider.spice

vsupply vdd 0 {vdd}
vdivider vdd_divider 0 {vdd}

* clock from the level shifter
vclk clock_source 0 pulse(0 {vdd} 0.5n 100p 100p 0.5944n 1.3889n)
rclk clock_source clk 50

* modulus bits, N = 14 first
vbit0 bit0_source 0 0
vbit1 bit1_source 0 {vdd}
vbit2 bit2_source 0 {vdd}
vbit3 bit3_source 0 {vdd}
vbit4 bit4_source 0 0
rbit0 bit0_source n0 50
rbit1 bit1_source n1 50
rbit2 bit2_source n2 50
rbit3 bit3_source n3 50
rbit4 bit4_source n4 50

xdivider vdd_divider 0 clk n0 n1 n2 n3 n4 fb divider

* pfd input flop as the load
xload vdd 0 fb vdd load_q load_qb vdd tspc_dff

.options klu
.control
* 720 MHz
tran 20p 89n
meas tran supply_level avg v(vdd) from=0 to=1n
let half_level = supply_level/2
set supply = $&supply_level
set half = $&half_level
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_14 = (fb_fourth-fb_second)/2/1.3889e-09
let spread_14 = abs(fb_fourth-2*fb_third+fb_second)/1.3889e-09
print ratio_14 spread_14

alter vbit0 = $supply
alter vbit1 = $supply
alter vbit2 = $supply
alter vbit3 = $supply
alter vbit4 = 0
tran 20p 96n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_15 = (fb_fourth-fb_second)/2/1.3889e-09
let spread_15 = abs(fb_fourth-2*fb_third+fb_second)/1.3889e-09
print ratio_15 spread_15

alter vbit0 = 0
alter vbit1 = 0
alter vbit2 = 0
alter vbit3 = 0
alter vbit4 = $supply
tran 20p 102n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_16 = (fb_fourth-fb_second)/2/1.3889e-09
let spread_16 = abs(fb_fourth-2*fb_third+fb_second)/1.3889e-09
print ratio_16 spread_16

alter vbit0 = $supply
alter vbit1 = 0
alter vbit2 = 0
alter vbit3 = 0
alter vbit4 = $supply
tran 20p 109n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_17 = (fb_fourth-fb_second)/2/1.3889e-09
let spread_17 = abs(fb_fourth-2*fb_third+fb_second)/1.3889e-09
print ratio_17 spread_17

alter vbit0 = 0
alter vbit1 = $supply
alter vbit2 = 0
alter vbit3 = 0
alter vbit4 = $supply
tran 20p 115n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_18 = (fb_fourth-fb_second)/2/1.3889e-09
let spread_18 = abs(fb_fourth-2*fb_third+fb_second)/1.3889e-09
print ratio_18 spread_18
meas tran divider_current avg i(vdivider) from=$&fb_second to=$&fb_fourth
let current_n18_720_ua = -divider_current*1e6
let power_n18_720_mw = -divider_current*$supply*1e3
print current_n18_720_ua power_n18_720_mw

* 960 MHz
alter @vclk[pulse] = [ 0 $supply 0.5n 100p 100p 0.4208n 1.0417n ]
alter vbit0 = 0
alter vbit1 = $supply
alter vbit2 = $supply
alter vbit3 = $supply
alter vbit4 = 0
tran 20p 67n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_14_960 = (fb_fourth-fb_second)/2/1.0417e-09
let spread_14_960 = abs(fb_fourth-2*fb_third+fb_second)/1.0417e-09
print ratio_14_960 spread_14_960

alter vbit0 = $supply
alter vbit1 = $supply
alter vbit2 = $supply
alter vbit3 = $supply
alter vbit4 = 0
tran 20p 72n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_15_960 = (fb_fourth-fb_second)/2/1.0417e-09
let spread_15_960 = abs(fb_fourth-2*fb_third+fb_second)/1.0417e-09
print ratio_15_960 spread_15_960

alter vbit0 = 0
alter vbit1 = 0
alter vbit2 = 0
alter vbit3 = 0
alter vbit4 = $supply
tran 20p 77n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_16_960 = (fb_fourth-fb_second)/2/1.0417e-09
let spread_16_960 = abs(fb_fourth-2*fb_third+fb_second)/1.0417e-09
print ratio_16_960 spread_16_960

alter vbit0 = $supply
alter vbit1 = 0
alter vbit2 = 0
alter vbit3 = 0
alter vbit4 = $supply
tran 20p 81n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_17_960 = (fb_fourth-fb_second)/2/1.0417e-09
let spread_17_960 = abs(fb_fourth-2*fb_third+fb_second)/1.0417e-09
print ratio_17_960 spread_17_960

alter vbit0 = 0
alter vbit1 = $supply
alter vbit2 = 0
alter vbit3 = 0
alter vbit4 = $supply
tran 20p 86n
meas tran fb_second when v(fb)=$half rise=2
meas tran fb_third when v(fb)=$half rise=3
meas tran fb_fourth when v(fb)=$half rise=4
let ratio_18_960 = (fb_fourth-fb_second)/2/1.0417e-09
let spread_18_960 = abs(fb_fourth-2*fb_third+fb_second)/1.0417e-09
print ratio_18_960 spread_18_960
.endc
.end
