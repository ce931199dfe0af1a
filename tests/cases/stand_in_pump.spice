* behavioural bias and pump, test use only: the dump node sits 0.5 mV above vref, 3 mV higher with up on,
* 2 mV lower with dn on and 1 mV higher for every 0.3 V of vcp above vref, so the chargepump deck's nine
* operating points range from -2.5 mV (dn on, vcp 0.6 V) to 4.5 mV (up on, vcp 1.2 V)
.subckt bias VDD VSS EN FAST VREF IREF IBUF
rtop VDD VREF 100k
rbottom VREF VSS 100k
iref VDD IREF 10u
ibuf VDD IBUF 10u
.ends

.subckt pump VDD VSS UP UPB DN DNB IREF IBUF VREF VCP
riref IREF VSS 60k
ribuf IBUF VSS 60k
bup VDD VCP i = 40u * v(UP) / 1.8
bdn VCP VSS i = 40u * v(DN) / 1.8
bdump dump VSS v = v(VREF) + 0.5m + 3m * v(UP) / 1.8 - 2m * v(DN) / 1.8 + 3.3333333m * (v(VCP) - v(VREF))
rdump dump VSS 1meg
.ends
