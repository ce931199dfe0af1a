pad driver edges and supply current at 720 MHz into 1 pF

VDRIVER vdd 0 {vdd}

* clock at 720 MHz from the oscillator cell's output through 50 ohm
VIN in_source 0 pulse(0 {vdd} 0 100p 100p 594.4p 1.3889n)
RIN in_source clk 50

XDRIVER vdd 0 clk pad driver
CPAD pad 0 1p

.options method=trap
.control
set noaskquit
tran 5p 30n 0 5p
let vdd_value = @vdriver[dc]
let low_level = 0.1 * vdd_value
let high_level = 0.9 * vdd_value

* edges after the first cycles
meas tran rise_start when v(pad)=$&low_level rise=1 td=10n
meas tran rise_end when v(pad)=$&high_level rise=1 td=$&rise_start
meas tran fall_start when v(pad)=$&high_level fall=1 td=10n
meas tran fall_end when v(pad)=$&low_level fall=1 td=$&fall_start
meas tran window_start when v(pad)=$&high_level rise=1 td=12n
meas tran window_end when v(pad)=$&high_level rise=11 td=12n
meas tran supply avg i(vdriver) from=$&window_start to=$&window_end

let tr_ps = (rise_end - rise_start) * 1e12
let tf_ps = (fall_end - fall_start) * 1e12
let i_vdd_ma = -supply * 1e3
let power_mw = i_vdd_ma * vdd_value
let f_mhz = 10e-6 / (window_end - window_start)
echo "tr_ps = $&tr_ps"
echo "tf_ps = $&tf_ps"
echo "i_vdd_ma = $&i_vdd_ma"
echo "power_mw = $&power_mw"
echo "f_mhz = $&f_mhz"
.endc
.end
