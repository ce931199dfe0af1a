.subckt divider VDD VSS CLK N0 N1 N2 N3 N4 FB
Ain [CLK] [dclk] divider_in
Acount dclk dfb divider_count
Aout [dfb] [FB] divider_out
.model divider_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divider_count d_fdiv(div_factor={nratio} high_cycles={nratio/2} i_count={count0} rise_delay=100p fall_delay=100p)
.model divider_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends
