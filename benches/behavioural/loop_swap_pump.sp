humming-rail loop with the bias and the pump on transistors
.include pfd_model.sp
.include regulator_model.sp
.include vco_model.sp
.include divider_model.sp
.include driver_model.sp
.include ../../spice/pll_core.spice
.include loop_bench.inc
.end
