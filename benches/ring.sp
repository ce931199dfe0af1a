ring band table at the three regulator presets

.include ../spice/regulator.spice

VDD vdd 0 {vdd}

* references
VEN en_source 0 {vdd}
REN en_source en 1k
VFAST fast_source 0 0
RFAST fast_source fast 1k
XBIAS vdd 0 en fast vref iref ibuf bias
XMIREF iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBUF ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regulator held in its preset mode
VCAL cal_source 0 {vdd}
RCAL cal_source cal 50
VP0 p0_source 0 0
RP0 p0_source p0 50
VP1 p1_source 0 0
RP1 p1_source p1 50
XREG vdd 0 vref vcp vreg cal p0 p1 vdd regulator
XFILTER vcp vreg 0 loop_filter

* band code
VB0 b0_source 0 0
RB0 b0_source b0 50
VB1 b1_source 0 0
RB1 b1_source b1 50
VB2 b2_source 0 0
RB2 b2_source b2 50

* oscillator cell with the pad driver behind it
* the frequency is read at the ring's own output, because the level shifter's self-bias drifts for
* tens of ns after the start
VSENSE vreg vreg_ring 0
XVCO vdd vreg_ring 0 vdd b0 b1 b2 clk vco
XDRIVER vdd 0 clk pad driver
CPAD pad 0 1p

* the operating point starts from one ring node pulled low, so every run starts oscillating at once
.ic v(xvco.n1)=0

.options method=trap klu
.control
set noaskquit
let vdd_value = @vdd[dc]
let f_low = vector(8)
let f_mid = vector(8)
let f_high = vector(8)
let vreg_all = vector(3)
let i_ring_mid = vector(8)

* the regulator needs about 45 ns to recover from the load step when the ring starts
let settle = 45e-9
compose p0_codes values 1 0 0
compose p1_codes values 0 0 1
compose windows values 24e-9 11e-9 8e-9
compose time_steps values 25e-12 20e-12 14e-12
let preset = 0
let oscillates = 1

* presets in the order v_low, v_mid, v_high
foreach level low mid high
  let p0_level = p0_codes[preset] * vdd_value
  let p1_level = p1_codes[preset] * vdd_value
  let step = time_steps[preset]
  let vreg_sum = 0
  alter vp0 dc = $&p0_level
  alter vp1 dc = $&p1_level
  let band = 0
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let b0_level = $b0 * vdd_value
        let b1_level = $b1 * vdd_value
        let b2_level = $b2 * vdd_value
        alter vb0 dc = $&b0_level
        alter vb1 dc = $&b1_level
        alter vb2 dc = $&b2_level
        let stop = settle + windows[preset]
        let tries = 0
        let period = 0
        while period <= 0
          tran $&step $&stop 0 $&step
          let first_rise = 0
          let second_rise = 0
          meas tran vreg_level avg v(vreg) from=$&settle to=$&stop
          let vth = vreg_level / 2
          meas tran first_rise when v(xvco.rout)=$&vth rise=1 td=$&settle
          meas tran second_rise when v(xvco.rout)=$&vth rise=2 td=$&settle
          let period = second_rise - first_rise
          let tries = tries + 1
          if tries > 3
            break
          end
          if period <= 0
            let stop = stop + 2 * windows[preset]
          end
        end
        if period <= 0
          let oscillates = 0
          let period = stop
        end

        let rises = floor((stop - first_rise) / period)
        if rises < 2
          let rises = 2
        end
        meas tran last_rise when v(xvco.rout)=$&vth rise=$&rises td=$&settle
        meas tran ring_supply avg i(vsense) from=$&first_rise to=$&last_rise
        let frequency = (rises - 1) / (last_rise - first_rise) / 1e6
        let vreg_sum = vreg_sum + vreg_level

        if preset = 0
          let f_low[band] = frequency
        end
        if preset = 1
          let f_mid[band] = frequency
          let i_ring_mid[band] = ring_supply * 1e3
        end
        if preset = 2
          let f_high[band] = frequency
        end
        let band = band + 1
      end
    end
  end
  let vreg_all[preset] = vreg_sum / 8
  let preset = preset + 1
end

* band table
echo "band f_low_mhz f_mid_mhz f_high_mhz i_ring_mid_ma"
let band = 0
while band < 8
  let a = f_low[band]
  let b = f_mid[band]
  let c = f_high[band]
  let d = i_ring_mid[band]
  echo "band_$&band $&a $&b $&c $&d"
  let band = band + 1
end

* figures, left unprinted when a band stopped, so that every row fails
if oscillates = 0
  echo "a band gives fewer than two rising edges in the longest window"
  quit 1
end
let f_low_mhz = f_low[7]
let f_high_mhz = f_high[0]
let overlaps = f_high[1,7] - f_low[0,6]
let overlap_mhz = vecmin(overlaps)
let band_ratio_mid = f_mid[0] / f_mid[7]
let band_steps = 100 * (f_mid[0,6] / f_mid[1,7] - 1)
let max_step_pct = vecmax(band_steps)
let vreg_low_v = vreg_all[0]
let vreg_mid_v = vreg_all[1]
let vreg_high_v = vreg_all[2]
let i_ring_mid_ma = vecmax(i_ring_mid)
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_mhz = $&overlap_mhz"
echo "band_ratio_mid = $&band_ratio_mid"
echo "max_step_pct = $&max_step_pct"
echo "vreg_low_v = $&vreg_low_v"
echo "vreg_mid_v = $&vreg_mid_v"
echo "vreg_high_v = $&vreg_high_v"
echo "i_ring_mid_ma = $&i_ring_mid_ma"
.endc
.end
