* behavioural regulator around the op-amp, test use only
.subckt regulator VDD VSS VREF VCP VREG CAL P0 P1
xamplifier VDD VSS VCP VREF pass_gate
+ opamp
gpass VDD VREG VDD pass_gate 5m
rc pass_gate compensation 1k
cc compensation VDD 1p
.ends
