pfd at 40 MHz with the reference leading, lagging and aligned, and with EN low

.include ../spice/pfd.spice

.subckt gate_load in vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cout out 0 2f
.ends

vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}

* reference and feedback sources
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
vfb_plus fb_plus_source 0 pulse(0 {vdd} 3n 100p 100p 12.4n 25n)
vfb_minus fb_minus_source 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
vfb_zero fb_zero_source 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)

* reference leads by 1 ns
rref_plus ref_source ref_plus 50
rfb_plus fb_plus_source fb_plus 50
ren_plus enable_source en_plus 50
xplus vdd 0 ref_plus fb_plus en_plus up_plus upb_plus dn_plus dnb_plus pfd
xplus_up up_plus vdd gate_load
xplus_upb upb_plus vdd gate_load
xplus_dn dn_plus vdd gate_load
xplus_dnb dnb_plus vdd gate_load

* reference lags by 1 ns
rref_minus ref_source ref_minus 50
rfb_minus fb_minus_source fb_minus 50
ren_minus enable_source en_minus 50
xminus vdd 0 ref_minus fb_minus en_minus up_minus upb_minus dn_minus dnb_minus pfd
xminus_up up_minus vdd gate_load
xminus_upb upb_minus vdd gate_load
xminus_dn dn_minus vdd gate_load
xminus_dnb dnb_minus vdd gate_load

* aligned
rref_zero ref_source ref_zero 50
rfb_zero fb_zero_source fb_zero 50
ren_zero enable_source en_zero 50
xzero vdd 0 ref_zero fb_zero en_zero up_zero upb_zero dn_zero dnb_zero pfd
xzero_up up_zero vdd gate_load
xzero_upb upb_zero vdd gate_load
xzero_dn dn_zero vdd gate_load
xzero_dnb dnb_zero vdd gate_load

* enable low
rref_off ref_source ref_off 50
rfb_off fb_plus_source fb_off 50
ren_off 0 enable_off 50
xoff vdd 0 ref_off fb_off enable_off up_off upb_off dn_off dnb_off pfd
xoff_up up_off vdd gate_load
xoff_upb upb_off vdd gate_load
xoff_dn dn_off vdd gate_load
xoff_dnb dnb_off vdd gate_load

.options klu
.control
tran 5p 80n
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2

* pulse widths in the third reference cycle
meas tran up_plus_rise when v(up_plus)=$&half rise=1 td=50n
meas tran up_plus_fall when v(up_plus)=$&half fall=1 td=50n
meas tran dn_plus_rise when v(dn_plus)=$&half rise=1 td=50n
meas tran dn_plus_fall when v(dn_plus)=$&half fall=1 td=50n
meas tran up_minus_rise when v(up_minus)=$&half rise=1 td=50n
meas tran up_minus_fall when v(up_minus)=$&half fall=1 td=50n
meas tran dn_minus_rise when v(dn_minus)=$&half rise=1 td=50n
meas tran dn_minus_fall when v(dn_minus)=$&half fall=1 td=50n
meas tran up_zero_rise when v(up_zero)=$&half rise=1 td=50n
meas tran up_zero_fall when v(up_zero)=$&half fall=1 td=50n
meas tran dn_zero_rise when v(dn_zero)=$&half rise=1 td=50n
meas tran dn_zero_fall when v(dn_zero)=$&half fall=1 td=50n
let up_width_plus_ps = (up_plus_fall-up_plus_rise)*1e12
let dn_width_plus_ps = (dn_plus_fall-dn_plus_rise)*1e12
let up_width_minus_ps = (up_minus_fall-up_minus_rise)*1e12
let dn_width_minus_ps = (dn_minus_fall-dn_minus_rise)*1e12
let up_width_zero_ps = (up_zero_fall-up_zero_rise)*1e12
let dn_width_zero_ps = (dn_zero_fall-dn_zero_rise)*1e12

* overlap when aligned
let overlap_start = up_zero_rise
if dn_zero_rise gt up_zero_rise
  let overlap_start = dn_zero_rise
end
let overlap_stop = up_zero_fall
if dn_zero_fall lt up_zero_fall
  let overlap_stop = dn_zero_fall
end
let reset_ps = (overlap_stop-overlap_start)*1e12

* up and down path asymmetry
let path_asymmetry_ps = up_width_plus_ps-dn_width_minus_ps

* complement crossings
meas tran upb_plus_fall when v(upb_plus)=$&half fall=1 td=50n
meas tran upb_plus_rise when v(upb_plus)=$&half rise=1 td=50n
meas tran dnb_minus_fall when v(dnb_minus)=$&half fall=1 td=50n
meas tran dnb_minus_rise when v(dnb_minus)=$&half rise=1 td=50n
let up_skew_rise_ps = (upb_plus_fall-up_plus_rise)*1e12
let up_skew_fall_ps = (upb_plus_rise-up_plus_fall)*1e12
let dn_skew_rise_ps = (dnb_minus_fall-dn_minus_rise)*1e12
let dn_skew_fall_ps = (dnb_minus_rise-dn_minus_fall)*1e12

* idle levels over a whole reference period
meas tran idle_up_max_v max v(up_plus) from=30n to=51.9n
meas tran idle_dn_max_v max v(dn_minus) from=30n to=50.9n
meas tran idle_upb_min_v min v(upb_plus) from=30n to=51.9n

* enable low
meas tran en_off_up_max_v max v(up_off) from=1n to=80n
meas tran en_off_dn_max_v max v(dn_off) from=1n to=80n
let en_off = (en_off_up_max_v lt 0.1*supply)*(en_off_dn_max_v lt 0.1*supply)

print up_width_plus_ps dn_width_plus_ps up_width_minus_ps dn_width_minus_ps up_width_zero_ps dn_width_zero_ps
print reset_ps path_asymmetry_ps up_skew_rise_ps up_skew_fall_ps dn_skew_rise_ps dn_skew_fall_ps en_off
.endc
.end
