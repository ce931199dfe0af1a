# Bias block

The bias block (spice/bias.spice) holds a beta-multiplier current reference with its start-up latch, the pump reference IREF set by a PMOS diode and R_SET, and V_REF taken as VDD/2 from a resistive divider behind a two-section RC filter. FAST bypasses the filter during the BIAS state of the start-up sequencer. Every figure in this note is from the schematic with junction areas and estimated wire loads, loaded as in pll_core, and names the run that made it.

## Performance

The testbench is benches/bias.sp (bench `bias`), run from the project's root by the commands below. The figures in the table come from these runs.

| Condition | Command |
|---|---|
| tt | `signoff sim signoff/pll.toml bias --corner tt` |
| ss_hot | `signoff sim signoff/pll.toml bias --corner ss_hot` |
| ff_cold | `signoff sim signoff/pll.toml bias --corner ff_cold` |
| ss, 1.71 V, -40 °C | `signoff sim signoff/pll.toml bias --corner ss_hot --at temp=-40` |
| ff, 1.71 V, 105 °C | `signoff sim signoff/pll.toml bias --corner ff_cold --at temp=105 --at vdd=1.71` |

| Figure (schematic) | Target | tt | ss_hot | ff_cold | ss, -40 °C | ff, 105 °C, 1.71 V |
|---|---|---|---|---|---|---|
| vref_v (V) | 0.855 to 0.945 | 0.89958 | 0.85458 | 0.94453 | 0.85461 | 0.85456 |
| vref_ratio | 0.495 to 0.505 | 0.50000 | 0.49999 | 0.49998 | 0.49999 | 0.50000 |
| ripple_100k_mv_per_v | 2 | 0.435 | 0.565 | 0.184 | 0.436 | 0.482 |
| ripple_5meg_mv_per_v | 2 | 0.879 | 0.856 | 0.909 | 0.768 | 1.125 |
| ripple_mv_per_v, worst from 100 kHz to 5 MHz | 2 | 0.879 | 0.856 | 0.909 | 0.768 | 1.125 |
| vref_err_pct, end of BIAS from a cold start | 1 | 0.020 | 0.058 | 0.133 | 0.174 | 0.143 |
| vref_step_mv, FAST falling | | 0.19 | 0.19 | 0.26 | 0.03 | 0.46 |
| vref_range_mv, 1 µs after FAST falls | | 0.25 | 0.23 | 0.34 | 0.08 | 0.49 |
| iref_ua | 10 at tt | 10.01 | 8.42 | 12.25 | 7.42 | 11.49 |
| iref_span_pct, IREF pin from 0.4 to 1.2 V | | 1.90 | 2.08 | 1.84 | 2.59 | 2.10 |
| rset_drop_v | | 1.038 | 1.008 | 1.089 | 0.828 | 1.098 |
| ibuf_ua | 10 | 9.94 | 10.07 | 10.11 | 7.01 | 14.31 |
| i_vdd_ua, settled | | 36.8 | 34.3 | 40.9 | 26.9 | 47.7 |
| i_vdd_fast_ua, during BIAS | | 140 | 120 | 167 | 119 | 154 |
| i_vdd_off_na, EN low | | 0.09 | 1.23 | 0.05 | 0.04 | 28.1 |
| start_ns, IBUF at 90 % | | 3.9 | 6.2 | 2.6 | 4.2 | 4.6 |

At 1.71 V, V_REF sits 40 µV under 0.855 V because the testbench feeds VDD through 0.5 Ω, which drops about 1.3 mV with the regulator and ring attached. The ratio to the VDD pin is what the divider sets.

Each run takes 20 to 45 s of CPU.

## Testbench

VDD comes from {vdd} through a series ripple source and 0.5 Ω, and EN and FAST are driven through 1 kΩ with 100 ps edges. V_REF carries what it carries in pll_core: the pump, idle with both currents dumped (UP and DN low, UPB and DNB at VDD through 1 kΩ), the regulator with CAL, P0 and P1 low, the loop filter, and the ring's supply current as the regulator bench fits it at tt (1.32 mA at V_MID, rising as V_REG to the power 3.4), with pll_core's wire loads on V_REF, V_CP and V_REG. The integrator has no DC path, so for the operating point and the ripple analysis a 1 GH inductor and a source hold V_REG 0.15 VDD above V_CP, as the loop would. A switch opens that hold for the start-up transient. IREF and IBUF reach the pump through 0 V sources that read their currents, and the IREF sweep lifts the pump's IREF pin through the same source.

The ripple figures are from an AC analysis at the settled point. The start-up transient begins from a cold state, with EN low and CAL high, as the sequencer holds it through BIAS and PRESET. EN and FAST rise together at 1 µs and FAST falls 1.6 µs later. vref_err_pct is the V_REF error against the settled value at that moment, vref_step_mv the change from just before FAST falls to 1 µs later, and vref_range_mv the peak-to-peak in that microsecond. The supply-current figures are the block's own current, read through a 0 V source in its VDD pin.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.8 V rail |
| VSS | supply | ground, also the body of every resistor |
| EN | input, logic | high runs the block, low powers it down and arms the start-up latch |
| FAST | input, logic | high (with EN high) bypasses the V_REF filter and connects the fast divider |
| VREF | output | VDD/2, filtered, for MOS gates only |
| IREF | output | 10 µA at tt, sourced into the pump's diode-connected NMOS, (VDD - V_SG)/R_SET |
| IBUF | output | 10 µA from the beta multiplier, sourced into the pump's diode-connected NMOS |

## Beta multiplier and IBUF

The reference is the usual constant-gm pair. A diode NMOS of W/L = 2/2 runs against four such units whose common source carries the degeneration resistor (res_high_po), under a 1:1 mirror of pfet_01v8_lvt at L = 2 µm. Each branch carries 5 µA at tt, and two mirror units give IBUF. The PMOS devices are lvt because the standard PMOS at L = 2 µm needs about 1.2 V of V_SG at ss and -40 °C, which leaves the degenerated NMOS too little drain voltage at 1.71 V. IBUF follows 1/(µR²), so it moves with the corner, from 7.0 µA at ss and -40 °C to 14.3 µA at ff, 1.71 V and 105 °C.

## Start-up

The start-up is a two-node latch (start_gate, start_sense) that draws no current in either of its states. While EN is low, start_gate is pulled to VDD and start_sense to VSS, and the reference itself is held off (bias_p at VDD, bias_n at VSS). When EN rises, the kick NMOS (W/L = 0.42/1, with an EN-gated series device) pulls bias_p down and the reference starts. Two mirror units on bias_n then pull start_gate down against a weak keeper (W/L = 0.42/4), start_sense is lifted by a PMOS mirror unit, and the keeper turns off. In the running state no path remains between the rails.

The latch is armed only by EN low. EN must therefore be low while VDD comes up, which the sequencer's reset state gives.

## IREF

IREF is set by a pfet_01v8_lvt diode (W/L = 10/4) from VDD in series with R_SET (res_high_po, about 209 kΩ at tt) and an EN switch to VSS, so the branch carries (VDD - V_SG)/R_SET = 5 µA. Two copies of the diode give 10 µA out of the IREF port. The long channel keeps IREF within 2.6 % over IREF pin voltages of 0.4 to 1.2 V at every condition above, so no cascode is needed.

The voltage across R_SET is what I_CP R2 follows once the resistor corner cancels. It is 1.038 V at tt and stays within -3 % and +5 % of that at the three corners, but falls to 0.828 V (-20 %) at ss, 1.71 V and -40 °C, where V_SG is largest.

## V_REF

The main divider is two res_high_po halves of 450 kΩ (2 µA), switched at the top by a PMOS gated from EN. The bottom NMOS is always on and has the same on-resistance as the top switch (100 Ω), so the two switch drops cancel. Behind it are two RC sections of res_high_po and cap_mim_m3_1, 3.4 MΩ plus the divider's own 225 kΩ on 15 pF and 3.6 MΩ on 15 pF, with section corners below 4 kHz at every condition. Only MOS gates load V_REF (the op-amp's inverting input and the pump's dump buffer), so no DC current flows through the filter.

While FAST and EN are high, complementary lvt switches (NMOS 2/0.15, PMOS 10/0.35) short both filter resistors, and a second divider of two 8.4 kΩ halves (4.2 kΩ of source resistance) is connected between a PMOS switch of 60/0.25 and an NMOS switch of 9/0.15, each about 90 Ω. The fast divider settles V_REF from a cold start to within 0.2 % by the end of BIAS at every condition above, and it draws its 120 to 170 µA only for the 1.6 µs of BIAS. When FAST falls, the switches open and V_REF moves by at most 0.5 mV.

The PMOS switches and the logic use L = 0.25 µm, because the 0.15 µm PMOS leaks about 9 nA/µm at ff and 105 °C, which would pull divider_mid through the divider's 225 kΩ. At 0.25 µm the block draws 28 nA with EN low at that condition.

Above 1 MHz the ripple on V_REF is set by capacitive coupling from VDD, through the n-wells of the bias block's PMOS bypass switches, the overlap of the dump buffer's input device in the pump, and the op-amp's input pair. Wider bypass switches (PMOS 20/0.35) settled V_REF faster at ss but raised the ripple to 1.15 mV/V at ss_hot, so the bypass switches were kept at 10/0.35.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| IREF 5.8 µA with 0.6 V across R_SET | standard PMOS diode at L = 4 µm needs V_SG of 1.2 V | pfet_01v8_lvt diode and mirror |
| V_REF 2.7 % off at the end of BIAS (tt) | standard-threshold bypass switches barely conduct at mid-rail | lvt bypass switches, fast divider cut from 8.7 to 6.3 kΩ |
| V_REF 1.1 % off at ss_hot, 1.9 % at ss and -40 °C | lvt bypass switches of 4 µm still weak at ss | bypass PMOS widened to 10 µm, NMOS to 2 µm |
| V_REF 37 mV high at ff, 105 °C, 1.5 µA with EN low | 0.15 µm PMOS subthreshold leakage into divider_mid | PMOS switches and logic at L = 0.25 µm |
| V_REF ratio 0.50021 at tt | unequal on-resistance of the divider switches (1.5 kΩ against 1.9 kΩ) | both switches at 100 Ω |
| V_REF ripple 2.79 mV/V at ss_hot with the regulator and pump attached, 0.27 mV/V on the old 40 fF load | the regulator's V_CP switch tied its middle node to V_REF beside PMOS drains in an n-well at VDD, and the op-amp's input pair sat in an n-well at VDD | single V_CP transmission gate without a tie, input pair's well on its tail; 0.89 mV/V |
| V_REF 0.28 % low at the end of BIAS at ss_hot from a cold start | the start-up transient had begun from the settled operating point, which hid the fast divider's settling (time constant about 0.28 µs at ss) | testbench starts from EN low, fast divider cut from 6.3 to 4.2 kΩ with its switches widened; 0.06 % |

## Open points

Mismatch of the divider halves is not simulated, and 0.1 % of resistor mismatch would move V_REF by about 0.5 mV. The start-up needs EN low after VDD is up, as described above.
