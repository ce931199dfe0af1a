humming-rail loop with the bias, the pump, the ring and the regulator on transistors
.include pfd_model.sp
.include ../../spice/regulator.spice
.include divider_model.sp
.include driver_model.sp
.include ../../spice/pll_core.spice
.include loop_bench.inc

* the ring starts from a kick, because its dc point is the metastable one
.ic v(xcore.xvco.n1)=0

* the preset in cal mode needs time for the ring current to settle
.param tenable=150n
.end
