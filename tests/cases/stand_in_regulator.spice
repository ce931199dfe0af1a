* behavioural regulator around the op-amp, test use only
.subckt regulator VDD VSS VREF VCP VREG CAL P0 P1 EN
xamplifier VDD VSS VCP VREF pass_gate EN
+ opamp
gpass VDD VREG VDD pass_gate 5m
rc pass_gate compensation 1k
cc compensation VDD 1p
.ends
