# Supply pushing bench

The pushing bench measures how much a sinusoidal ripple on VDD moves the output frequency while the loop is open, which is the specification's supply_pushing row (at most 0.05 % of frequency per 1 % of VDD from 100 kHz to 5 MHz, at the ring's output) and the project's own pushing_pad row (the same limit at the pad). It is the command bench `pushing` (pll/pushing.py), and signoff runs it once for each corner and each ripple_hz of the rows (100 kHz, 1 MHz and 5 MHz), passing the frequency in $SIGNOFF_RIPPLE_HZ. Every figure on this page is from the schematic with junction areas and estimated wire loads.

## Testbench

The deck instantiates pll_core itself, so bias, pump, PFD, regulator, filter, ring, level shifter, divider and driver carry the same loads as in the loop, and the pad carries 1 pF.

```
 Vsupply, VDD (1 + 0.01 sin 2 pi f t) --- 0.1 ohm ---+--- VDD pin of pll_core
                                                     +--- 1 kohm each --> EN, set bits of B0..B2 and N0..N4
 VSS --- 1 kohm each --> CAL, P0, P1, FAST, PUMP_EN, REF, clear bits

 +----------------------------------- pll_core --------------------------------------+
 |  bias --> V_REF                                                                    |
 |  PFD, held in reset by PUMP_EN low                                                 |
 |  pump, both currents to its dump node --> V_CP (.ic)                               |
 |  op-amp and pass PMOS --> V_REG (.ic), R1 C1 || R2 C2 between V_CP and V_REG       |
 |  ring (band) --> RING_OUT --> level shifter --> CLK --> driver --> CLK_OUT --------+--- 1 pF
 |                                                 CLK --> divider (N) --> FB --> PFD |
 +------------------------------------------------------------------------------------+
```

| Item | Value | Reason |
|---|---|---|
| supply | 1 % sinusoid on the corner's VDD through 0.1 Ω, from t = 0 | the loop deck's source impedance |
| logic levels | EN, CAL, P0, P1, FAST, PUMP_EN, B0..B2, N0..N4 and REF through 1 kΩ to the rippled VDD or to VSS | the controller's outputs move with VDD (second review, case 2); REF is stopped low |
| loop | PUMP_EN low | the PFD holds reset and the pump steers both currents to its dump node |
| V_REG | .ic on V_REG, and on V_CP and both filter nodes at the V_CP where the op-amp holds V_REG | the integrator holds the lock point with the pump idle |
| time step | at most 1/50 of the target period (27.8 ps at N = 18, 35.7 ps at N = 14) | 50 steps a cycle for frequency |
| options | trap, KLU, rshunt = 1 TΩ | the operating point fails at ff_cold without the shunt |

The operating point is a DC solution of every block at the nominal VDD with V_REG, V_CP and the filter nodes forced, and a 300 µA pulse of 200 ps into a ring node starts the ring at 1 ns. The V_CP that goes into the .ic comes from a short run of the same deck without ripple (120 ns), averaged from 80 to 120 ns. A V_CP set at VDD/2 is 0.5 to 2 mV from where the op-amp holds it (V_REF plus the op-amp's offset), and the filter then relaxes through R2 C2 (0.4 µs). In a scratch run of an earlier form of the bench with V_CP at VDD/2 (tt, N = 14, 100 kHz), the frequency moved by 0.07 % over the first microsecond, as much as the pushing itself, and the half-period fit gave 0.052 %/% where its two quarters gave 0.118 and 0.030.

The bench copies pfd.spice, divider.spice, regulator.spice and pll_core.spice into the run folder (netlists/) when it starts, and every simulation of the run includes those copies. The leaf cells come from signoff's own netlist, which it writes at the same moment. A run therefore sees one regulator even while the files change.

## Lock points

For each corner the bench reads the committed band table (pll.bandtable, tests/cases/band_table_CORNER.csv) and takes the band and V_REG from `model.lock_point`, the band that the controller's search keeps for N and the V_REG where that band makes N × 40 MHz on the parabola through V_LOW, V_MID and V_HIGH. It runs N = 14 and N = 18. Every run checks that the ring's mean frequency over the window is within 2 % of N × 40 MHz, and gives no pushing figure otherwise.

| Corner | N | Band | V_REG set (V) | V_REG in the run (V) | V_CP (V) | K_VCO VDD / f | Frequency (MHz) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 14 | 4 | 1.1719 | 1.1719 | 0.8979 | 3.32 | 559.2 | -0.14 |
| tt | 18 | 2 | 1.1335 | 1.1335 | 0.8980 | 3.47 | 717.7 | -0.33 |
| ss_hot | 14 | 2 | 1.1320 | 1.1322 | 0.8526 | 3.13 | 558.9 | -0.20 |
| ss_hot | 18 | 1 | 1.1575 | 1.1577 | 0.8524 | 2.85 | 720.2 | +0.03 |
| ff_cold | 14 | 7 | 1.1852 | 1.1852 | 0.9429 | 3.45 | 558.4 | -0.28 |
| ff_cold | 18 | 5 | 1.2088 | 1.2087 | 0.9429 | 3.28 | 718.8 | -0.17 |

The rows are from the 5 MHz runs of the results table (tt from build/pushing/tt_5e6). V_REG in the run is its mean over the window, and the frequency is the ring's.

K_VCO is the slope of the band table's parabola at the lock point. ff_cold at N = 14 needs band 7 below V_MID (the REACH case) and has the largest K_VCO VDD / f.

## Measurement

The ring's rising crossings of half the mean V_REG and the pad's rising crossings of VDD/2 give the edges. The frequency is taken over every run of N consecutive cycles, one FB period, because the divider's load on CLK and its supply current repeat every N cycles and put about 1 ps of period pattern on the pad. Each run of N cycles is one sample, and the least-squares model is a drift polynomial in (t - t_mid) plus A cos(2π f t + φ) at the known ripple frequency, each term averaged over the same N cycles. The supply at the pll_core pin is fitted to the same model with trapezoid weights, because the simulator crowds its points at every edge. The figure is (A / offset) of the frequency divided by (A / offset) of VDD, in %/%, and the phase is that of the frequency against VDD (0 when the frequency rises with VDD).

| Ripple | Window after 150 ns of settling | Simulated per N |
|---|---|---|
| 5 MHz | two periods, 400 ns | 0.55 µs |
| 1 MHz | one period | 1.15 µs |
| 100 kHz | the first half of the period, 5 µs | 5.15 µs |

At 100 kHz a whole period costs over half an hour of CPU for each N, so the fit uses the first half period, the rise and fall of the ripple from one zero crossing to the next. The drift is then a straight line, because a curve can't be told from half a sinusoid. Where the window holds whole periods the drift has a second-order term as well.

The ring's frequency drifts by itself after the start, while V_REG averaged over ten cycles repeats to within 10 µV from one ripple period to the next. Without ripple (build/pushing/reference_ss_hot_n18, the ss_hot N = 18 deck with the ripple set to zero) the frequency rises by 0.07 % over the first 0.4 µs of the window, 0.11 % over the first microsecond and 0.19 % over 5 µs, along a curve. The bands leave band capacitors on open switches, whose bottom plates settle slowly, which is the likely cause, and the drift is smaller at ff_cold, where band 7 (N = 14) leaves none open. Over two periods at 5 MHz the fit takes the drift out: subtracting the run without ripple, cycle by cycle, changes the ss_hot N = 18 figures by 1 % or less (0.0291 against 0.0287 %/% at the ring, 0.0579 against 0.0575 at the pad). Over one period at 1 MHz the second-order term leaves part of it (0.0093 against 0.0156 at the ring, 0.0141 against 0.0191 at the pad), so the 1 MHz figures read high. Over half a period at 100 kHz the fit fails at ss_hot: the subtraction gives 0.0053 %/% at the ring and at the pad where the fit gives 0.095, so the ss_hot 100 kHz figure of the bench is the drift, not the pushing. At ff_cold the drift is smaller and the 100 kHz figure (0.0102) moves to 0.0055 when the fit starts at 1 µs.

The bench therefore needs the run without ripple at every N at 100 kHz, subtracted cycle by cycle, before the 100 kHz figures stand. That doubles the 100 kHz cost. A beat of about 0.003 % between the step grid and the ring period adds a small random part at every frequency.

The bench prints the worst of the two N for each row (pushing_pct_per_pct at the ring, pushing_pad_pct_per_pct at the pad, with worst_n and worst_pad_n), and for each N the band, the V_REG set and measured, the V_CP found, K_VCO VDD / f, the mean frequency and its error against N × 40 MHz, the VDD ripple found at the pin, the figure and phase at the ring and at the pad, and the CPU seconds of that N. cpu_s is the run's total.

## Results

Each run is `signoff sim signoff/pll.toml pushing --corner CORNER --at ripple_hz=F --out RUN`. The regulator, op-amp and bias are those committed with the regulator redesign (pass device W 400 µm, L 1.2 µm), the same apart from comments in every run, except tt at 5 MHz in build/pushing/tt_5e6_final, which ran on the op-amp of the working tree after it (input pair W 120 µm, lvt folding devices). build/pushing/tt_5e6 ran on the committed op-amp with the first form of the fit, whose straight drift line gives the same 5 MHz figures within 1 % (0.0168 both ways at N = 14). CPU is the run's total as printed (cpu_s), on a machine shared with other simulations.

| Corner | Ripple | Ring, worst N (%/%) | Pad, worst N (%/%) | Ring, N = 14 and 18 | Pad, N = 14 and 18 | CPU (s) | Run |
|---|---|---|---|---|---|---|---|
| tt | 100 kHz | not run | | | | | |
| tt | 1 MHz | 0.0113 (14) | 0.0146 (14) | 0.0113, 0.0097 | 0.0146, 0.0120 | 418 | build/pushing/tt_1e6_final |
| tt | 5 MHz | 0.0168 (14) | 0.0398 (14) | 0.0168, 0.0146 | 0.0398, 0.0381 | 209 | build/pushing/tt_5e6 |
| tt | 5 MHz | 0.0095 (14) | 0.0336 (14) | 0.0095, 0.0073 | 0.0336, 0.0324 | 242 | build/pushing/tt_5e6_final |
| ss_hot | 100 kHz | 0.0948 (18), drift | 0.0955 (18), drift | 0.0574, 0.0948 | 0.0580, 0.0955 | 1595 | build/pushing/ss_hot_1e5 |
| ss_hot | 1 MHz | 0.0156 (18) | 0.0191 (18) | 0.0095, 0.0156 | 0.0140, 0.0191 | 390 | build/pushing/ss_hot_1e6_final |
| ss_hot | 5 MHz | 0.0287 (18) | 0.0575 (18) | 0.0249, 0.0287 | 0.0553, 0.0575 | 221 | build/pushing/ss_hot_5e6_final |
| ff_cold | 100 kHz | 0.0102 (18) | 0.0104 (18) | 0.0069, 0.0102 | 0.0073, 0.0104 | 1984 | build/pushing/ff_cold_1e5 |
| ff_cold | 1 MHz | 0.0070 (14) | 0.0096 (14) | 0.0070, 0.0069 | 0.0096, 0.0092 | 454 | build/pushing/ff_cold_1e6 |
| ff_cold | 5 MHz | 0.0105 (14) | 0.0267 (18) | 0.0105, 0.0099 | 0.0261, 0.0267 | 264 | build/pushing/ff_cold_5e6 |

With the run without ripple subtracted at ss_hot and N = 18 (build/pushing/reference_ss_hot_n18, 903 s of CPU), the figures are 0.0053, 0.0093 and 0.0291 %/% at the ring and 0.0053, 0.0141 and 0.0579 %/% at the pad at 100 kHz, 1 MHz and 5 MHz.

The ring meets 0.05 %/% at every corner and frequency that was resolved, with its largest figure, 0.029, at ss_hot and 5 MHz. The pad misses at ss_hot and 5 MHz (0.0575 at N = 18, 0.0553 at N = 14), where the level shifter's and driver's delay on raw VDD adds to the ring's own pushing, and meets elsewhere. The phase of the frequency against VDD is 50 to 60° at the ring and near 70° at the pad at 5 MHz (ss_hot and tt), so the output path's share leads the ring's. The 100 kHz row at tt was not run, and the ss_hot 100 kHz figure printed by the bench is set by the drift described above.

One period at 100 kHz would cost about 4000 s for the two N at ff_cold, and the half period costs 1600 to 2000 s, against about 450 s at 1 MHz and 220 to 260 s at 5 MHz. The nine runs take about 7500 s of CPU, and with the run without ripple at every N at 100 kHz about 12500 s.

## Running it

`signoff sim signoff/pll.toml pushing --corner CORNER --at ripple_hz=5e6` runs one corner at one frequency. `python3 -m pll.pushing plot RUN_FOLDER PNG` draws the frequency deviation at the ring and at the pad for each N against 0.05 times the VDD deviation, from pushing_points.npz in a run folder. doc/plots/pushing_tt.png is drawn from build/pushing/tt_5e6_final, pushing_ss_hot.png from build/pushing/ss_hot_5e6_final and pushing_ff_cold.png from build/pushing/ff_cold_5e6.
