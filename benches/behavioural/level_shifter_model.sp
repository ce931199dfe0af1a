.subckt level_shifter VDD VSS IN OUT
Bout OUT VSS v={v(VDD,VSS)/2*(1+tanh(20*(v(IN,VSS)-vmid/2)))}
.ends
