opamp open-loop gain, poles and offset into the pass-device gate

VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VSS vss 0 0

* reference divider
XRREF1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=100
XRREF2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=100
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* follower whose loop is open above a few hertz
XAMP vdda vss vref inn out vdda opamp
LDC out inn 1G
CAC inn drive 1
VAC drive 0 dc 0 ac 1

* pass device, compensation and ring equivalent as in the regulator
XPASS vreg out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1.2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XRCOMP out comp vss sky130_fd_pr__res_high_po_5p73 l=6
XCCOMP comp vdd sky130_fd_pr__cap_mim_m3_1 w=98 l=98
XCDEC vreg vss sky130_fd_pr__cap_mim_m3_1 w=98 l=98
RRING vreg vss 234
IRING vss vreg 2.5m

.control
op
let offset_mv = 1000*(v(out) - v(vref))
let i_vdd_ua = -1e6*i(vdda)
print offset_mv i_vdd_ua

ac dec 40 10 2e9
let gain = -v(out)/v(inn)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
let stage1_db = db((v(xamp.out1) - v(xamp.out2))/v(inn))
meas ac dc_gain_db find gain_db at=10
let corner_db = dc_gain_db - 3
meas ac pole1_hz when gain_db=corner_db
meas ac ugf_hz when gain_db=0
meas ac phase_at_ugf find phase_deg when gain_db=0
meas ac stage1_gain_db find stage1_db at=10
let stage1_corner_db = stage1_gain_db - 3
meas ac pole2_hz when stage1_db=stage1_corner_db
let ugf_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + phase_at_ugf
print ugf_mhz phase_margin_deg
.endc
.end
