.param icp=40u fvco0=768meg kvco=1416meg vmid={0.65*vdd} nratio=18 count0=0
.param tref=25n tenable=20n tdelay=35n tstop=6u

* supply and reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.1
Vclock ref_source 0 pulse(0 {vdd} {tdelay} 100p 100p {tref/2-100p} {tref})
Rclock ref_source ref 50

* control inputs, N = 18, band 2 and trim 32, CAL falls as PUMP_EN rises
Ven high 0 {vdd}
Vlow low 0 0
Vpump pump_source 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
Ren high en 1k
Rfast low fast 1k
Vcal cal_source 0 pwl(0 {vdd} {tenable} {vdd} {tenable+100p} 0)
Rcal cal_source cal 1k
Rp0 low p0 1k
Rp1 low p1 1k
Rpump pump_source pump_en 1k
Rb0 low b0 1k
Rb1 high b1 1k
Rb2 low b2 1k
Rn0 low n0 1k
Rn1 high n1 1k
Rn2 low n2 1k
Rn3 low n3 1k
Rn4 high n4 1k
Rtrim0 low trim0 1k
Rtrim1 low trim1 1k
Rtrim2 low trim2 1k
Rtrim3 low trim3 1k
Rtrim4 high trim4 1k

* the duty monitor disabled, its output tied low as the transient core holds its averager alone
Xcore vdd 0 ref en fast cal p0 p1 pump_en b0 b1 b2 n0 n1 n2 n3 n4 clk_out fb
+ 0 0 0 0 0 0 0 0 0 0 trim0 trim1 trim2 trim3 trim4 pll_core
Cpad clk_out 0 1p

.options method=trap
.tran 20p {tstop} 0 28p
.save v(ref) v(fb) v(xcore.vcp) v(xcore.vref) v(xcore.vreg) v(clk_out) i(vsupply)
