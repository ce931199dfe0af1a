.subckt pump VDD VSS UP UPB DN DNB IREF IBUF VREF VCP T0 T1 T2 T3 T4
Bsource VDD VCP i={icp*v(UP,VSS)/v(VDD,VSS)}
Bsink VCP VSS i={icp*v(DN,VSS)/v(VDD,VSS)}
Rdiode IREF VSS 60k
Rbuf IBUF VSS 60k
.ends
