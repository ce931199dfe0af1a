humming-rail loop with the bias, the pump and the oscillator cell on transistors
.include pfd_model.sp
.include regulator_model.sp
.include divider_model.sp
.include driver_model.sp
.include ../../spice/pll_core.spice
.include loop_bench.inc

* the ring starts from a kick, because its dc point is the metastable one
.ic v(xcore.xvco.n1)=0
.end
