* behavioural bias and pump, test use only: the dump node sits 0.5 mV above vref, 3 mV higher with up on,
* 2 mV lower with dn on and 1 mV higher for every 0.3 V of vcp above vref, so the chargepump deck's nine
* operating points range from -2.5 mV (dn on, vcp 0.6 V) to 4.5 mV (up on, vcp 1.2 V); both currents are
* 40 uA t / 32 for the trim t = 16 + the bits t0 to t4
.subckt bias VDD VSS EN FAST VREF IREF IBUF
rtop VDD VREF 100k
rbottom VREF VSS 100k
iref VDD IREF 10u
ibuf VDD IBUF 10u
.ends

.subckt pump VDD VSS UP UPB DN DNB IREF IBUF VREF VCP T0 T1 T2 T3 T4
riref IREF VSS 60k
ribuf IBUF VSS 60k
btrim trim VSS v = 16 + (v(T0) + 2 * v(T1) + 4 * v(T2) + 8 * v(T3) + 16 * v(T4)) / 1.8
rtrim trim VSS 1meg
bup VDD VCP i = 40u * v(trim) / 32 * v(UP) / 1.8
bdn VCP VSS i = 40u * v(trim) / 32 * v(DN) / 1.8
bdump dump VSS v = v(VREF) + 0.5m + 3m * v(UP) / 1.8 - 2m * v(DN) / 1.8 + 3.3333333m * (v(VCP) - v(VREF))
rdump dump VSS 1meg
.ends
