.subckt pfd VDD VSS REF FB EN UP UPB DN DNB
Ain [REF FB EN] [dref dfb den] pfd_in
Ahigh [VDD] [dhigh] pfd_in
Aup dhigh dref dzero dclear up_q up_qb pfd_flop
Adn dhigh dfb dzero dclear dn_q dn_qb pfd_flop

* the reset path carries the 250 ps delay that removes the dead zone
Aboth [up_q dn_q] dboth pfd_reset
Aclear [dboth ~den] dclear pfd_clear
Azero dzero pfd_low
Aout [up_q up_qb dn_q dn_qb] [UP UPB DN DNB] pfd_out

.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model pfd_flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p ic=0 rise_delay=1p fall_delay=1p)
.model pfd_reset d_and(rise_delay=250p fall_delay=60p)
.model pfd_clear d_or(input_load=0 rise_delay=1p fall_delay=1p)
.model pfd_low d_pulldown
.ends
