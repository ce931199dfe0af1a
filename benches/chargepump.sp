chargepump bench

vdd vdd 0 {vdd}
vsupply vdd pumpvdd 0

* references from the bias block, settled with FAST low
ven endrive 0 {vdd}
vfast fastdrive 0 0
ren endrive en 50
rfast fastdrive fast 50
xbias vdd 0 en fast vref irefsource ibufsource bias
vmeasure irefsource iref 0
vmeasurebuf ibufsource ibuf 0

* logic from 50 ohm sources
* up and upb are each two sources in series, so that the one-sided train (1.25 ns at 40 MHz
* from 50 ns) can be followed by a 250 ps train together with dn from 2.1 us
vup updrive upmid dc 0 pulse(0 {vdd} 50n 100p 100p 1.15n 25n 80)
vupreset upmid 0 dc 0 pulse(0 {vdd} 2.1u 100p 100p 150p 25n 20)
vupb upbdrive upbmid dc {vdd} pulse({vdd} 0 50n 100p 100p 1.15n 25n 80)
vupbreset upbmid 0 dc 0 pulse(0 {-vdd} 2.1u 100p 100p 150p 25n 20)
vdn dndrive 0 dc 0 pulse(0 {vdd} 2.1u 100p 100p 150p 25n 20)
vdnb dnbdrive 0 dc {vdd} pulse({vdd} 0 2.1u 100p 100p 150p 25n 20)
rup updrive up 50
rupb upbdrive upb 50
rdn dndrive dn 50
rdnb dnbdrive dnb 50

* vcp held by a dc source
vcp cpdrive 0 dc {vdd/2}
rcp cpdrive vcp 10

* trim bits through 1 kohm, at the nominal t = 32 until the control block sets t = 47
vt0 t0drive 0 0
vt1 t1drive 0 0
vt2 t2drive 0 0
vt3 t3drive 0 0
vt4 t4drive 0 {vdd}
rt0 t0drive t0 1k
rt1 t1drive t1 1k
rt2 t2drive t2 1k
rt3 t3drive t3 1k
rt4 t4drive t4 1k

xpump pumpvdd 0 up upb dn dnb iref ibuf vref vcp t0 t1 t2 t3 t4 pump

.control
* both off
op
let probe = v(vdd)
set vddval = "$&probe"
let probe = v(vdd) / 2
set halfval = "$&probe"
let probe = v(vref)
set vrefval32 = "$&probe"
set vrefval = $vrefval32
let probe = v(iref)
set viref32 = "$&probe"
let probe = i(vmeasure)
set iref32 = "$&probe"
let probe = i(vmeasurebuf)
set ibuf32 = "$&probe"
let probe = i(vsupply)
set ivdd32 = "$&probe"
let probe = i(vcp)
set ioff32 = "$&probe"
* the dump node goes through its own vector, because a failed let keeps the vector's last value
* and probe still holds a current there
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffset32 = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = i(vcp)
set ioff06_32 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoff06_32 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = i(vcp)
set ioff12_32 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoff12_32 = "$&dumpprobe"

* up on
alter vup dc = $vddval
alter vupb dc = 0
alter vcp dc = $vrefval
op
let probe = i(vcp)
set iup32 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup32 = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = i(vcp)
set iup06_32 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup06_32 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = i(vcp)
set iup12_32 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup12_32 = "$&dumpprobe"

* dn on
alter vup dc = 0
alter vupb dc = $vddval
alter vdn dc = $vddval
alter vdnb dc = 0
alter vcp dc = $vrefval
op
let probe = -i(vcp)
set idn32 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn32 = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = -i(vcp)
set idn06_32 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn06_32 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = -i(vcp)
set idn12_32 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn12_32 = "$&dumpprobe"

* pulse trains
alter vdn dc = 0
alter vdnb dc = $vddval
alter vcp dc = $vrefval
tran 20p 2.6u 0 200p
meas tran vref_start32 avg v(vref) from=30n to=50n
meas tran vref_high32 max v(vref) from=50n to=2.6u
meas tran vref_low32 min v(vref) from=50n to=2.6u
meas tran dump_start32 avg v(xpump.dump) from=30n to=50n
meas tran dump_high32 max v(xpump.dump) from=50n to=2.1u
meas tran dump_low32 min v(xpump.dump) from=50n to=2.1u
meas tran icp_train32 avg i(vcp) from=50n to=2.05u
meas tran icp_reset32 avg i(vcp) from=2.1u to=2.6u
let probe = max(vref_high32 - vref_start32, vref_start32 - vref_low32)
set vrefmove32 = "$&probe"
let probe = max(dump_high32 - dump_start32, dump_start32 - dump_low32)
set dumpmove32 = "$&probe"
let probe = icp_train32
set train32 = "$&probe"
let probe = icp_reset32
set reset32 = "$&probe"

* the heaviest dump load, t = 47
alter vt0 dc = $vddval
alter vt1 dc = $vddval
alter vt2 dc = $vddval
alter vt3 dc = $vddval
alter vcp dc = $halfval
* both off
op
let probe = i(vsupply)
set ivdd47 = "$&probe"
let probe = i(vcp)
set ioff47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffset47 = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = i(vcp)
set ioff06_47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoff06_47 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = i(vcp)
set ioff12_47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoff12_47 = "$&dumpprobe"

* up on
alter vup dc = $vddval
alter vupb dc = 0
alter vcp dc = $vrefval
op
let probe = i(vcp)
set iup47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup47 = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = i(vcp)
set iup06_47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup06_47 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = i(vcp)
set iup12_47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup12_47 = "$&dumpprobe"

* dn on
alter vup dc = 0
alter vupb dc = $vddval
alter vdn dc = $vddval
alter vdnb dc = 0
alter vcp dc = $vrefval
op
let probe = -i(vcp)
set idn47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn47 = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = -i(vcp)
set idn06_47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn06_47 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = -i(vcp)
set idn12_47 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn12_47 = "$&dumpprobe"

* pulse trains
alter vdn dc = 0
alter vdnb dc = $vddval
alter vcp dc = $vrefval
tran 20p 2.6u 0 200p
meas tran vref_start47 avg v(vref) from=30n to=50n
meas tran vref_high47 max v(vref) from=50n to=2.6u
meas tran vref_low47 min v(vref) from=50n to=2.6u
meas tran dump_start47 avg v(xpump.dump) from=30n to=50n
meas tran dump_high47 max v(xpump.dump) from=50n to=2.1u
meas tran dump_low47 min v(xpump.dump) from=50n to=2.1u
meas tran icp_train47 avg i(vcp) from=50n to=2.05u
meas tran icp_reset47 avg i(vcp) from=2.1u to=2.6u
let probe = max(vref_high47 - vref_start47, vref_start47 - vref_low47)
set vrefmove47 = "$&probe"
let probe = max(dump_high47 - dump_start47, dump_start47 - dump_low47)
set dumpmove47 = "$&probe"
let probe = icp_train47
set train47 = "$&probe"
let probe = icp_reset47
set reset47 = "$&probe"

* figures at t = 32 under the plain names and at t = 47 with _t47
* dump node against v_ref at all nine operating points, with v_cp held away from v_ref in six
* each value goes in parentheses, because compose reads "a -b" as a difference
* an empty value, from a dump node that was not found, leaves both figures empty
let icp_up_ua = 1e6 * $iup32
let icp_dn_ua = 1e6 * $idn32
let mismatch_pct = 200 * ($iup32 - $idn32) / ($iup32 + $idn32)
let icp_up_06_ua = 1e6 * $iup06_32
let icp_up_12_ua = 1e6 * $iup12_32
let icp_dn_06_ua = 1e6 * $idn06_32
let icp_dn_12_ua = 1e6 * $idn12_32
let i_off_na = 1e9 * $ioff32
let i_off_06_na = 1e9 * $ioff06_32
let i_off_12_na = 1e9 * $ioff12_32
let i_vdd_ua = 1e6 * $ivdd32
let dump_offset_mv = 1000 * $dumpoffset32
compose dump_offsets32 values ($dumpoffset32) ($dumpoff06_32) ($dumpoff12_32) ($dumpoffup32) ($dumpoffup06_32) ($dumpoffup12_32) ($dumpoffdn32) ($dumpoffdn06_32) ($dumpoffdn12_32)
let dump_offset_high_t32_mv = 1000 * vecmax(dump_offsets32)
let dump_offset_low_t32_mv = 1000 * vecmin(dump_offsets32)
let vref_move_t32_mv = 1000 * $vrefmove32
let dump_move_mv = 1000 * $dumpmove32
let pulse_charge_fc = 1e15 * 25n * $train32
let reset_charge_fc = 1e15 * 25n * $reset32
let icp_up_t47_ua = 1e6 * $iup47
let icp_dn_t47_ua = 1e6 * $idn47
let mismatch_t47_pct = 200 * ($iup47 - $idn47) / ($iup47 + $idn47)
let icp_up_06_t47_ua = 1e6 * $iup06_47
let icp_up_12_t47_ua = 1e6 * $iup12_47
let icp_dn_06_t47_ua = 1e6 * $idn06_47
let icp_dn_12_t47_ua = 1e6 * $idn12_47
let i_off_t47_na = 1e9 * $ioff47
let i_off_06_t47_na = 1e9 * $ioff06_47
let i_off_12_t47_na = 1e9 * $ioff12_47
let i_vdd_t47_ua = 1e6 * $ivdd47
let dump_offset_t47_mv = 1000 * $dumpoffset47
compose dump_offsets47 values ($dumpoffset47) ($dumpoff06_47) ($dumpoff12_47) ($dumpoffup47) ($dumpoffup06_47) ($dumpoffup12_47) ($dumpoffdn47) ($dumpoffdn06_47) ($dumpoffdn12_47)
let dump_offset_high_t47_mv = 1000 * vecmax(dump_offsets47)
let dump_offset_low_t47_mv = 1000 * vecmin(dump_offsets47)
let vref_move_t47_mv = 1000 * $vrefmove47
let dump_move_t47_mv = 1000 * $dumpmove47
let pulse_charge_t47_fc = 1e15 * 25n * $train47
let reset_charge_t47_fc = 1e15 * 25n * $reset47
let iref_ua = 1e6 * $iref32
let ibuf_ua = 1e6 * $ibuf32

* the rows judge the worse of the two codes
let dump_offset_high_mv = max(dump_offset_high_t32_mv, dump_offset_high_t47_mv)
let dump_offset_low_mv = min(dump_offset_low_t32_mv, dump_offset_low_t47_mv)
let vref_move_mv = max(vref_move_t32_mv, vref_move_t47_mv)
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "icp_up_06_ua = $&icp_up_06_ua"
echo "icp_up_12_ua = $&icp_up_12_ua"
echo "icp_dn_06_ua = $&icp_dn_06_ua"
echo "icp_dn_12_ua = $&icp_dn_12_ua"
echo "i_off_na = $&i_off_na"
echo "i_off_06_na = $&i_off_06_na"
echo "i_off_12_na = $&i_off_12_na"
echo "i_vdd_ua = $&i_vdd_ua"
echo "iref_ua = $&iref_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "icp_up_t47_ua = $&icp_up_t47_ua"
echo "icp_dn_t47_ua = $&icp_dn_t47_ua"
echo "mismatch_t47_pct = $&mismatch_t47_pct"
echo "icp_up_06_t47_ua = $&icp_up_06_t47_ua"
echo "icp_up_12_t47_ua = $&icp_up_12_t47_ua"
echo "icp_dn_06_t47_ua = $&icp_dn_06_t47_ua"
echo "icp_dn_12_t47_ua = $&icp_dn_12_t47_ua"
echo "i_off_t47_na = $&i_off_t47_na"
echo "i_off_06_t47_na = $&i_off_06_t47_na"
echo "i_off_12_t47_na = $&i_off_12_t47_na"
echo "i_vdd_t47_ua = $&i_vdd_t47_ua"
echo "v_iref = $viref32"
echo "dump_offset_mv = $&dump_offset_mv"
echo "dump_offset_t47_mv = $&dump_offset_t47_mv"
echo "dump_offset_high_t32_mv = $&dump_offset_high_t32_mv"
echo "dump_offset_low_t32_mv = $&dump_offset_low_t32_mv"
echo "dump_offset_high_t47_mv = $&dump_offset_high_t47_mv"
echo "dump_offset_low_t47_mv = $&dump_offset_low_t47_mv"
echo "dump_offset_high_mv = $&dump_offset_high_mv"
echo "dump_offset_low_mv = $&dump_offset_low_mv"
echo "vref_move_t32_mv = $&vref_move_t32_mv"
echo "vref_move_t47_mv = $&vref_move_t47_mv"
echo "vref_move_mv = $&vref_move_mv"
echo "dump_move_mv = $&dump_move_mv"
echo "pulse_charge_fc = $&pulse_charge_fc"
echo "reset_charge_fc = $&reset_charge_fc"
echo "dump_move_t47_mv = $&dump_move_t47_mv"
echo "pulse_charge_t47_fc = $&pulse_charge_t47_fc"
echo "reset_charge_t47_fc = $&reset_charge_t47_fc"
.endc

.end
