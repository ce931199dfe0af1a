* divider stand-in, test use only: a clock input load and an idle output
.subckt divider VDD VSS CLK N0 N1 N2 N3 N4 FB
cclock CLK VSS 10f
rout FB VSS 1meg
.ends
