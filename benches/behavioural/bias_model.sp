.subckt bias VDD VSS EN FAST VREF IREF IBUF
Bhalf half VSS v={v(VDD,VSS)/2}
Rref half VREF 1k
Iref VDD IREF 10u
Ibuf VDD IBUF 10u
.ends
