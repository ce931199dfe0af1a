.subckt driver VDD VSS IN OUT
Bout drive VSS v={v(VDD,VSS)/2*(1+tanh(20*(v(IN,VSS)-v(VDD,VSS)/2)))}
Rout drive OUT 50
.ends
