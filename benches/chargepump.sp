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

xpump pumpvdd 0 up upb dn dnb iref ibuf vref vcp pump

.control
* both off
op
let probe = v(vdd)
set vddval = "$&probe"
let probe = v(vref)
set vrefval = "$&probe"
let probe = v(iref)
set viref = "$&probe"
let probe = i(vmeasure)
set iref = "$&probe"
let probe = i(vmeasurebuf)
set ibuf = "$&probe"
let probe = i(vsupply)
set ivdd = "$&probe"
let probe = i(vcp)
set ioff = "$&probe"
* the dump node goes through its own vector, because a failed let keeps the vector's last value
* and probe still holds a current there
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffset = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = i(vcp)
set ioff06 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoff06 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = i(vcp)
set ioff12 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoff12 = "$&dumpprobe"

* up on
alter vup dc = $vddval
alter vupb dc = 0
alter vcp dc = $vrefval
op
let probe = i(vcp)
set iup = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = i(vcp)
set iup06 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup06 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = i(vcp)
set iup12 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffup12 = "$&dumpprobe"

* dn on
alter vup dc = 0
alter vupb dc = $vddval
alter vdn dc = $vddval
alter vdnb dc = 0
alter vcp dc = $vrefval
op
let probe = -i(vcp)
set idn = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn = "$&dumpprobe"
alter vcp dc = 0.6
op
let probe = -i(vcp)
set idn06 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn06 = "$&dumpprobe"
alter vcp dc = 1.2
op
let probe = -i(vcp)
set idn12 = "$&probe"
let dumpprobe = v(xpump.dump) - v(vref)
set dumpoffdn12 = "$&dumpprobe"

* pulse trains
alter vdn dc = 0
alter vdnb dc = $vddval
alter vcp dc = $vrefval
tran 20p 2.6u 0 200p
meas tran vref_start avg v(vref) from=30n to=50n
meas tran vref_high max v(vref) from=50n to=2.6u
meas tran vref_low min v(vref) from=50n to=2.6u
meas tran dump_start avg v(xpump.dump) from=30n to=50n
meas tran dump_high max v(xpump.dump) from=50n to=2.1u
meas tran dump_low min v(xpump.dump) from=50n to=2.1u
meas tran icp_train avg i(vcp) from=50n to=2.05u
meas tran icp_reset avg i(vcp) from=2.1u to=2.6u

let icp_up_ua = 1e6 * $iup
let icp_dn_ua = 1e6 * $idn
let mismatch_pct = 200 * ($iup - $idn) / ($iup + $idn)
let icp_up_06_ua = 1e6 * $iup06
let icp_up_12_ua = 1e6 * $iup12
let icp_dn_06_ua = 1e6 * $idn06
let icp_dn_12_ua = 1e6 * $idn12
let i_off_na = 1e9 * $ioff
let i_off_06_na = 1e9 * $ioff06
let i_off_12_na = 1e9 * $ioff12
let i_vdd_ua = 1e6 * $ivdd
let iref_ua = 1e6 * $iref
let ibuf_ua = 1e6 * $ibuf
let dump_offset_mv = 1000 * $dumpoffset

* dump node against v_ref at all nine operating points, with v_cp held away from v_ref in six
* each value goes in parentheses, because compose reads "a -b" as a difference
* an empty value, from a dump node that was not found, leaves both figures empty
compose dump_offsets values ($dumpoffset) ($dumpoff06) ($dumpoff12) ($dumpoffup) ($dumpoffup06) ($dumpoffup12) ($dumpoffdn) ($dumpoffdn06) ($dumpoffdn12)
let dump_offset_high_mv = 1000 * vecmax(dump_offsets)
let dump_offset_low_mv = 1000 * vecmin(dump_offsets)
let vref_move_mv = 1000 * max(vref_high - vref_start, vref_start - vref_low)
let dump_move_mv = 1000 * max(dump_high - dump_start, dump_start - dump_low)
let pulse_charge_fc = 1e15 * 25n * icp_train
let reset_charge_fc = 1e15 * 25n * icp_reset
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
echo "v_iref = $viref"
echo "dump_offset_mv = $&dump_offset_mv"
echo "dump_offset_high_mv = $&dump_offset_high_mv"
echo "dump_offset_low_mv = $&dump_offset_low_mv"
echo "vref_move_mv = $&vref_move_mv"
echo "dump_move_mv = $&dump_move_mv"
echo "pulse_charge_fc = $&pulse_charge_fc"
echo "reset_charge_fc = $&reset_charge_fc"
.endc

.end
