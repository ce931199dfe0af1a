* behavioural stand-ins with known answers for the block measurements, test use only

* f = 1000 - 80 band MHz at 1.17 V, slope 900 - 50 band MHz/V; draws V_REG / 500 ohm
.subckt vco VDD VREG VSS EN B0 B1 B2 OUT
bband band VSS v={v(B0,VSS)/1.8 + 2*v(B1,VSS)/1.8 + 4*v(B2,VSS)/1.8}
bfrequency frequency VSS v={(1000 - 80*v(band,VSS) + (900 - 50*v(band,VSS))*(v(VREG,VSS) - 1.17))*1e6}
bout OUT VSS v={v(VDD,VSS)/2*(1 + sin(2*pi*v(frequency,VSS)*time))}
bring rout VSS v={v(VREG,VSS)/2*(1 + sin(2*pi*v(frequency,VSS)*time))}
rload VREG VSS 500
cn1 n1 VSS 1f
rn1 n1 VSS 1meg
.ends

.subckt driver VDD VSS IN OUT
cin IN VSS 10f
rout OUT VSS 1meg
.ends

* v_ref from a divider; iref and ibuf sourced when enabled
.subckt bias VDD VSS EN FAST VREF IREF IBUF
rtop VDD VREF 100k
rbottom VREF VSS 100k
bref VDD IREF i={v(EN,VSS) > 0.9 ? 10u : 0}
bbuf VDD IBUF i={v(EN,VSS) > 0.9 ? 10u : 0}
.ends

* up sources 40 ua and dn sinks 38 ua at t = 32, scaled from iref's 10 ua and by t / 32, where the trim t is
* 16 plus the bits t0 to t4
.subckt pump VDD VSS UP UPB DN DNB IREF IBUF VREF VCP T0 T1 T2 T3 T4
rref IREF VSS 10k
rbuf IBUF VSS 10k
btrim trim VSS v={16 + (v(T0,VSS) > 0.9) + 2*(v(T1,VSS) > 0.9) + 4*(v(T2,VSS) > 0.9) + 8*(v(T3,VSS) > 0.9) + 16*(v(T4,VSS) > 0.9)}
rtrim trim VSS 1meg
bup VDD VCP i={v(UP,VSS) > 0.9 && v(UPB,VSS) < 0.9 ? 4*v(IREF,VSS)/10k*v(trim,VSS)/32 : 0}
bdn VCP VSS i={v(DN,VSS) > 0.9 && v(DNB,VSS) < 0.9 ? 3.8*v(IREF,VSS)/10k*v(trim,VSS)/32 : 0}
.ends

* 60 db, poles at 1 khz and 100 mhz, buffered so that the load does not move them
.subckt opamp VDD VSS INP INN OUT EN
gfirst VSS first INP INN 1m
rfirst first VSS 100k
cfirst first VSS 1.591549431n
gsecond VSS second first VSS 10m
rsecond second VSS 1k
csecond second VSS 1.591549431p
eout OUT VSS second VSS 1
.ends

* r1 = 10 kohm, c1 = 0.5 pf, r2 = 50 kohm, c2 = 6 pf
.subckt loop_filter VCP VREG VSS
r2 VCP zero 50k
c2 zero VREG 6p
r1 VCP ripple 10k
c1 ripple VREG 0.5p
.ends

.subckt duty_averager VSS CLK AVERAGE
ravg CLK AVERAGE 85k
cavg AVERAGE VSS 1p
.ends
