# Bias block

The bias block (spice/bias.spice) holds a beta-multiplier current reference with its start-up latch, the pump reference IREF set by a PMOS diode and R_SET, and V_REF taken as VDD/2 from a resistive divider behind a two-section RC filter. FAST bypasses the filter during the BIAS state of the start-up sequencer. Every figure below is from the schematic with junction areas and estimated wire loads.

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

The reference is the usual constant-gm pair. A diode NMOS of W/L = 2/2 runs against four such units whose common source carries the degeneration resistor (res_high_po, about 18.6 kΩ), under a 1:1 mirror of pfet_01v8_lvt at L = 2 µm. Each branch carries 5 µA at tt, and two mirror units give IBUF. The PMOS devices are lvt because the standard PMOS at L = 2 µm needs about 1.2 V of V_SG at ss and -40 °C, which leaves the degenerated NMOS too little drain voltage at 1.71 V.

IBUF follows 1/(µR²), so it moves with the corner. It spans 6.97 µA (ss, 1.71 V, -40 °C) to 14.24 µA (ff, 1.71 V, 105 °C) and lies within 1 % of 10 µA at the three locked corners.

## Start-up

The start-up is a two-node latch (start_gate, start_sense) that draws no current in either of its states. While EN is low, start_gate is pulled to VDD and start_sense to VSS, and the reference itself is held off (bias_p at VDD, bias_n at VSS). When EN rises, the kick NMOS (W/L = 0.42/1, with an EN-gated series device) pulls bias_p down and the reference starts. Two mirror units on bias_n then pull start_gate down against a weak keeper (W/L = 0.42/4), start_sense is lifted by a PMOS mirror unit, and the keeper turns off. In the running state, start_gate sits at VSS and start_sense at VDD with no path between the rails, so the start-up draws nothing after start.

IBUF reaches 90 % of its final value 3.1 to 6.9 ns after EN rises at all five conditions below. A 50 ns EN low pulse re-arms the latch and the reference restarts.

Note that the latch is armed only by EN low. In a supply ramp of 10 µs with EN already tied high, the reference stayed at zero current at tt and at ss, -40 °C (it started at ff, 105 °C through leakage). EN must therefore be low while VDD comes up, which the sequencer's reset state gives.

## IREF

IREF is set by a pfet_01v8_lvt diode (W/L = 10/4) from VDD in series with R_SET (res_high_po, about 209 kΩ at tt) and an EN switch to VSS, so the branch carries (VDD - V_SG)/R_SET = 5 µA. Two copies of the diode give 10 µA out of the IREF port. The lvt device keeps V_SG near 0.76 V at tt, whereas the standard PMOS at L = 4 µm needed 1.2 V and left only 0.6 V across R_SET. The long channel keeps IREF within 2.6 % between IREF node voltages of 0.4 and 1.2 V at every condition, so no cascode is needed.

The voltage across R_SET is what I_CP R2 follows once the resistor corner cancels. It is 1.039 V at tt and stays within -3 % and +5 % of that at the locked corners, but falls to 0.829 V (-20 %) at ss, 1.71 V, -40 °C, where V_SG is largest. Wider (W/L = 40/4) and shorter (20/2) diodes were tried and left the ss cold figure at -21 %, because the spread comes from the threshold voltage and the supply.

## V_REF

The main divider is two res_high_po halves of 450 kΩ (2 µA), switched at the top by a PMOS gated from EN. The bottom NMOS is always on and has the same on-resistance as the top switch (100 Ω), so the two switch drops cancel. Behind it are two RC sections of res_high_po and cap_mim_m3_1. The first is 3.4 MΩ plus the divider's own 225 kΩ on 15 pF, and the second is 3.6 MΩ on 15 pF. With the kit's values at each condition, each section's corner is 2.94 kHz at tt, 2.28 kHz at ss_hot and 3.86 kHz at ff_cold (2.46 kHz at ss cold and 3.58 kHz at ff hot). Because the second section loads the first, the natural frequencies of the whole network lie at 0.38 and 2.6 times the section corner (1.1 and 7.7 kHz at tt). The ripple figures below are for the loaded network.

Only the op-amp's and the dump buffer's gates load V_REF, so no DC current flows through the filter. The V_REF ratio to the VDD pin is 0.49998 to 0.50000 at every condition.

### FAST

While FAST and EN are high, complementary lvt switches (NMOS 2/0.15, PMOS 10/0.35) short both filter resistors, and a second divider of two 6.3 kΩ halves is connected between switches of 130 Ω each (PMOS 40/0.25, NMOS 6/0.15). The main divider's source resistance of 225 kΩ would take about 7 µs to charge 30 pF, whereas the fast divider's 6.3 kΩ gives a time constant near 0.2 µs. The fast divider draws 60 to 90 µA, and only for the 1.6 µs of BIAS.

When FAST falls, the switches open and V_REF moves by at most 0.47 mV over the following microsecond. The injected charge of the bypass switches lands on 15 pF, and V_REF then drifts by the small difference between the fast and the main divider with the filter's own time constant.

### Leakage

The PMOS switches and the logic use L = 0.25 µm. The 0.15 µm PMOS leaks about 50 nA/µm at ff and 105 °C, and a first cut with a 26 µm fast-divider switch at that length pulled divider_mid up by 37 mV through the 225 kΩ source resistance and drew 1.5 µA with EN low. At 0.25 µm the same switch leaks 50 pA, and the block draws 28 nA with EN low at ff, 105 °C.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| IREF 5.8 µA with 0.6 V across R_SET | standard PMOS diode at L = 4 µm needs V_SG of 1.2 V | pfet_01v8_lvt diode and mirror |
| V_REF 2.7 % off at the end of BIAS (tt) | standard-threshold bypass switches barely conduct at mid-rail | lvt bypass switches, fast divider cut from 8.7 to 6.3 kΩ |
| V_REF 1.1 % off at ss_hot, 1.9 % at ss cold | lvt bypass switches of 4 µm still weak at ss | bypass PMOS widened to 10 µm, NMOS to 2 µm |
| V_REF 37 mV high at ff, 105 °C, 1.5 µA with EN low | 0.15 µm PMOS subthreshold leakage into divider_mid | PMOS switches and logic at L = 0.25 µm |
| V_REF ratio 0.50021 at tt | unequal on-resistance of the divider switches (1.5 kΩ against 1.9 kΩ) | both switches at 100 Ω |

The first bench read supply current and IBUF at single time points while FAST was high, and trapezoidal ringing on the IBUF node (alternate steps 10.4 and 9.4 µA) made those points unreliable. The supply current during FAST is now averaged over 0.2 µs.

## Figures

The testbench is benches/bias.sp (bench `bias`). VDD comes from {vdd} through a series ripple source and 0.5 Ω, and EN and FAST are driven through 1 kΩ with 100 ps edges. EN and FAST rise together at 1 µs and FAST falls 1.6 µs later. IREF and IBUF each drive a diode-connected nfet_01v8 of W/L = 2/1, and V_REF carries 40 fF. vref_err_pct is the V_REF error against its settled value 1.6 µs after EN rises, vref_step_mv the change from just before FAST falls to 1 µs later, and vref_range_mv the peak-to-peak in that microsecond. The ripple figures are from an .ac analysis at the settled point, and the IREF span from a DC sweep of the IREF load's source.

Every figure is from the schematic, made from the project's root by:

| Condition | Command |
|---|---|
| tt | `signoff sim signoff/pll.toml bias --corner tt` |
| ss_hot | `signoff sim signoff/pll.toml bias --corner ss_hot` |
| ff_cold | `signoff sim signoff/pll.toml bias --corner ff_cold` |
| ss, 1.71 V, -40 °C | `signoff sim signoff/pll.toml bias --corner ss_hot --at temp=-40` |
| ff, 1.71 V, 105 °C | `signoff sim signoff/pll.toml bias --corner ff_cold --at temp=105 --at vdd=1.71` |

| Figure | Target | tt | ss_hot | ff_cold | ss, -40 °C | ff, 105 °C, 1.71 V |
|---|---|---|---|---|---|---|
| vref_v (V) | 0.855 to 0.945 | 0.89999 | 0.85497 | 0.94495 | 0.85497 | 0.85498 |
| vref_ratio | 0.5 | 0.50000 | 0.49999 | 0.49998 | 0.49999 | 0.49999 |
| vref_err_pct | 1 | 0.072 | 0.320 | 0.158 | 0.558 | 0.123 |
| vref_step_mv | a few | 0.21 | 0.30 | 0.26 | 0.13 | 0.45 |
| vref_range_mv | a few | 0.26 | 0.32 | 0.32 | 0.17 | 0.47 |
| ripple_100k_mv_per_v | 2 | 0.150 | 0.027 | 0.450 | 0.043 | 0.330 |
| ripple_5meg_mv_per_v | 2 | 0.276 | 0.270 | 0.280 | 0.258 | 0.301 |
| ripple_mv_per_v (worst, 100 kHz to 5 MHz) | 2 | 0.276 | 0.270 | 0.450 | 0.258 | 0.330 |
| iref_ua | 10 at tt | 9.99 | 8.40 | 12.23 | 7.40 | 11.47 |
| iref_span_pct (0.4 to 1.2 V) | | 1.90 | 2.08 | 1.84 | 2.59 | 2.10 |
| rset_drop_v | | 1.039 | 1.008 | 1.090 | 0.829 | 1.099 |
| ibuf_ua | 10 | 9.90 | 10.02 | 10.07 | 6.97 | 14.24 |
| i_vdd_ua (settled) | 60 | 36.7 | 34.2 | 40.8 | 26.8 | 47.6 |
| i_vdd_fast_ua (during BIAS) | | 108 | 93 | 128 | 90 | 121 |
| i_vdd_off_na (EN low) | 0 | 0.085 | 1.19 | 0.049 | 0.041 | 27.9 |
| start_ns (IBUF at 90 %) | | 4.5 | 6.9 | 3.1 | 4.8 | 5.0 |

Each run takes about 4 s.

## Open points

V_REF sits 20 to 30 µV under 0.855 V at 1.71 V. The window's lower end is exactly VDD/2 at the lowest supply, so a divider of ratio 0.5 meets it only to within the residual offset of the switches (ratio 0.49998 to 0.49999) and the 0.5 Ω source resistance of the testbench. Mismatch of the divider halves is not simulated, and 0.1 % of resistor mismatch would move V_REF by about 0.5 mV.

The section corners are below 4 kHz at every condition, but the upper natural frequency of the loaded two-section network is 2.6 times higher. Both ripple figures meet the 2 mV/V target with at least four times margin. Above 1 MHz the ripple is set by capacitive coupling from VDD (the n-wells and gate overlap of the PMOS bypass switches), about 0.3 mV/V.

The start-up needs EN low after VDD is up, as described above.
