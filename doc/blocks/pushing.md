# Supply pushing bench

The pushing bench measures how much a sinusoidal ripple on VDD moves the output frequency while the loop is open, which is the specification's supply_pushing row (at most 0.05 % of frequency per 1 % of VDD from 100 kHz to 5 MHz, at the ring's output) and the project's own pushing_pad row (the same limit at the pad). It is the command bench `pushing` (pll/pushing.py), and signoff runs it once for each corner and each ripple_hz of the rows (100 kHz, 1 MHz and 5 MHz), passing the frequency in $SIGNOFF_RIPPLE_HZ. The oscillator cell is the extracted layout wherever build/layout/vco.gds exists, and every other block is a schematic with junction areas and estimated wire loads. Each table says which of the two oscillator cells it used.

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
 |  ring (band, open switches' plates .ic) --> RING_OUT --> level shifter --> CLK     |
 |  CLK --> driver --> CLK_OUT -------------------------------------------------------+--- 1 pF
 |  CLK --> divider (N0..N4 = N) --> FB --> PFD clock input                          |
 +------------------------------------------------------------------------------------+
```

| Item | Value | Reason |
|---|---|---|
| supply | 1 % sinusoid on the corner's VDD through 0.1 Ω, from t = 0 | the loop deck's source impedance |
| logic levels | EN, CAL, P0, P1, FAST, PUMP_EN, B0..B2, N0..N4 and REF through 1 kΩ to the rippled VDD or to VSS | the controller's outputs move with VDD (second review, case 2); REF is stopped low |
| loop | PUMP_EN low | the PFD holds reset and the pump steers both currents to its dump node |
| divider | the whole divider on CLK at the run's N, FB into the PFD as in pll_core | its supply current and kickback reach the level shifter and the driver as in the chip |
| V_REG | .ic on V_REG, and on V_CP and both filter nodes at the V_CP where the op-amp holds V_REG | the integrator holds the lock point with the pump idle |
| band capacitors | .ic at 0.5 × V_REG on the bottom plate of every capacitor whose switch is open | the plate's settled level, see below |
| time step | at most 1/50 of the target period (27.8 ps at N = 18, 35.7 ps at N = 14) | see below |
| options | trap, KLU, rshunt = 1 TΩ | the operating point fails at ff_cold without the shunt |

The operating point is a DC solution of every block at the nominal VDD with V_REG, V_CP, the filter nodes and the open switches' plates forced, and a 300 µA pulse of 200 ps into a ring node starts the ring at 1 ns. The V_CP that goes into the .ic comes from a short run of the same deck without ripple (120 ns), averaged from 80 to 120 ns. A V_CP set at VDD/2 is 0.5 to 2 mV from where the op-amp holds it (V_REF plus the op-amp's offset), and the filter then relaxes through R2 C2 (0.4 µs).

The bench copies pfd.spice, divider.spice, regulator.spice and pll_core.spice into the run folder (netlists/) when it starts, and every simulation of the run includes those copies. The leaf cells come from signoff's own netlist, which it writes at the same moment. A run therefore sees one regulator even while the files change.

### Start state of the band capacitors

A band capacitor whose switch is open has its bottom plate floating on the switch's drain. In the operating point the plate sits near VSS, and once the ring runs, the 94 fF unit couples nearly the whole ring swing onto it, so the plate swings about 0.45 V below VSS. The open switch (lvt, gate at VSS) conducts as soon as its drain goes below VSS and pumps the plate up, ever more slowly as the negative peak shrinks. This moves the ring's frequency for microseconds. In a run without ripple and with the plates starting from the operating point (ss_hot, N = 18, band 1, build/pushing2/diag/ss18_free), the plates' mean rose from 0.13 to 0.27 V between 50 and 800 ns while their negative peak went from -0.45 to -0.29 V, and the frequency rose by 0.096 % from 150 to 800 ns. V_REG, V_CP, the filter's inner node, V_REF and the level shifter's self-bias node stayed within 1 mV over the same run. This drift was what the earlier half-period fit at 100 kHz read as pushing.

The bench therefore starts every open plate at 0.5 × V_REG, where its negative peak is about -35 mV and the switch barely conducts. With that start the frequency held within 0.0001 % from 150 to 600 ns (build/pushing2/diag/ss18_s0.50), and a start at 0.42 × V_REG (negative peak -0.13 V) held it within 0.0001 % as well (build/pushing2/diag/ss18_s0.42), so the exact level is not critical. With the bench's own start state and V_CP from the short run, a run without ripple over the 100 kHz window (ss_hot, N = 18, build/pushing2/resid/ss18) drifted by -2.6 ppm/µs, -6.5 ppm from the first tenth of the window to the last, with 1.4 ppm rms about that line. Fitted as if it carried a 1 % ripple, its edges give 0.0006 %/% at 100 kHz and 1 MHz and 0.0002 %/% at 5 MHz, at the ring and at the pad alike, which is the bench's floor and about 1 % of the limit.

### Divider

The divider runs from the rippled VDD with N0 to N4 set to the run's N, and FB drives the PFD's clock input (held in reset by PUMP_EN) and its wire estimate, as in the loop. Its prescaler toggles at the output rate, so its supply current and its kickback into CLK reach the level shifter and the driver as in the chip.

Every run counts the ring's rising edges in each FB period that lies inside the window. Each period is counted between points half a ring period away from the ring edge that launched its FB edge, so that delay modulation of a few picoseconds cannot move an edge across a boundary. A run gives no figure unless every period holds exactly N cycles, and it prints fb_periods_nN, fb_cycles_min_nN and fb_cycles_max_nN.

Until this bench carried the divider, a fixed 21.3 fF on CLK (the divider's clock load at 560 and 720 MHz, measured in build/pushing2/clkload) stood in for it, and FB rested low through 1 kΩ. At 5 MHz on the extracted oscillator cell and with the earlier driver (four standard-threshold stages with a taper of 3.5), the two give the figures below. The stand-in figures are those of the clean-clone CI run (build/signoff/pll/spec/pushing), and each divider run is `signoff sim signoff/pll.toml pushing --corner CORNER --at ripple_hz=5e6`.

| Corner | Ring, stand-in (%/%) | Ring, divider (%/%) | Pad, stand-in (%/%) | Pad, divider (%/%) | FB cycles, N = 14 and 18 | CPU, divider (s) | Run |
|---|---|---|---|---|---|---|---|
| tt | 0.0143 | 0.0140 (14) | 0.0401 | 0.0394 (14) | 14, 18 in 15 periods each | 284 | build/push_tt_5e6 |
| ss_hot | 0.0187 | 0.0187 (18) | 0.0532 | 0.0517 (14) | 14, 18 in 15 periods each | 271 | build/push_ss_hot_5e6 |
| ff_cold | 0.0107 | 0.0109 (18) | 0.0272 | 0.0271 (14) | 14, 18 in 15 periods each | 394 | build/push_ff_cold_5e6 |

The worst N is given in parentheses. The whole divider moves the figures by 3 % or less, and lowers the pad's figure at ss_hot from 0.0532 to 0.0517 %/%, which still misses 0.05. On the schematic oscillator cell, an earlier run with the divider and one with a 26.5 fF MIM stand-in at ss_hot and 5 MHz gave a pad figure of 0.0525 against 0.0547 (build/pushing2/ss_hot_5e6_s50div and ss_hot_5e6_s50).

The divider was weighed again for its cost on the bench with one lock point, at tt and 5 MHz (N = 18). The divider's clock input takes 21.3 fF at 560 and at 720 MHz, measured as the charge that a clock source with 50 ps edges delivers on its rising edges, and a sky130_fd_pr__cap_mim_m3_1 of 3.12 × 3.12 µm takes 21.4 fF in the same measurement (build/pushing_clkload_tt). The stand-in run used a copy of pll_core.spice with that MIM in place of the divider and FB held low through 1 kΩ, and both runs went at the same time under the same load:

| CLK load | Ring (%/%) | Pad (%/%) | CPU (s) | Run |
|---|---|---|---|---|
| whole divider | 0.01216 ± 0.00030 | 0.03296 ± 0.00077 | 273 | build/pushing_div_tt_5e6 |
| 21.4 fF MIM | 0.01273 ± 0.00033 | 0.03392 ± 0.00091 | 168 | build/pushing_mim_tt_5e6 |

The divider costs 38 % of the run (42 % in an earlier pair at a higher load, 312 against 181 s). Without it the ring's figure rises by 0.00057 and the pad's by 0.00096 %/%, each more than its standard error, so the bench keeps the whole divider and its count check.

### Time step

The step cap sets the figure more than the error control does. At ss_hot and 5 MHz, with the MIM stand-in, the figures against the number of steps in a target period are:

| Steps a cycle | Ring, N = 14 and 18 (%/%) | Pad, N = 14 and 18 (%/%) | CPU (s) | Run |
|---|---|---|---|---|
| 25 | 0.0223, 0.0281 | 0.0551, 0.0566 | 86 | build/pushing2/ss_hot_5e6_s25 |
| 50 | 0.0194, 0.0244 | 0.0512, 0.0547 | 112 | build/pushing2/ss_hot_5e6_s50 |
| 100 | 0.0193, 0.0223 | 0.0509, 0.0533 | 249 | build/pushing2/ss_hot_5e6_s100 |

The error falls roughly in proportion to the step, and it raises the figure. Extrapolated to a zero step, the ring at N = 18 is near 0.021 and the pad near 0.052 %/%, so at 50 steps a cycle the ring reads up to about 18 % high and the pad about 4 % high. 25 steps would move the ring's figure by 15 % against 50, so the bench keeps 50. The runs of this table and the one above used the op-amp and pump before their last change, so they differ from the results below by a few percent.

## Lock points

For each corner the bench reads the committed band table (pll.bandtable, tests/cases/band_table_CORNER.csv) and takes the band and V_REG from `model.lock_point`, the band that the controller's search keeps for N and the V_REG where that band makes N × 40 MHz on the parabola through V_LOW, V_MID and V_HIGH. It prints K_VCO VDD / f at N = 14 and at N = 18 (kvco_vdd_over_f_n14, kvco_vdd_over_f_n18) and runs only the lock point with the larger value, the worst lock point of DR6 and DR10, whose N it prints as n. This is N = 18 at tt and N = 14 at ss_hot and ff_cold. The run checks that the ring's mean frequency over the window is within 2 % of N × 40 MHz, and gives no pushing figure otherwise.

| Corner | N | Band | V_REG set (V) | V_REG in the run (V) | V_CP (V) | K_VCO VDD / f | Frequency (MHz) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 14 | 4 | 1.2124 | 1.2124 | 0.8969 | 3.12 | 560.6 | +0.11 |
| tt | 18 | 2 | 1.1764 | 1.1764 | 0.8970 | 3.23 | 720.3 | +0.05 |
| ss_hot | 14 | 1 | 1.0687 | 1.0688 | 0.8511 | 3.37 | 558.9 | -0.20 |
| ss_hot | 18 | 0 | 1.1061 | 1.1062 | 0.8509 | 3.08 | 720.7 | +0.10 |
| ff_cold | 14 | 7 | 1.2219 | 1.2218 | 0.9420 | 3.22 | 559.6 | -0.08 |
| ff_cold | 18 | 5 | 1.2520 | 1.2519 | 0.9420 | 3.05 | 720.5 | +0.07 |

The rows are from the 5 MHz runs of build/push_final on the extracted oscillator cell. V_REG in the run is its mean over the window, and the frequency is the ring's.

K_VCO is the slope of the band table's parabola at the lock point. ff_cold at N = 14 needs band 7, which leaves no switch open.

### Chosen lock point against the other

The ring's pushing is K_VCO VDD / f times the share of the VDD ripple that reaches V_REG, so the steeper lock point pushes more wherever V_REG rejects the ripple equally at both. The rejection changes with the band's load current, and the pad adds the level shifter's and driver's delay modulation, so the steeper point does not give the larger figure everywhere. The clean-clone CI run of c64558d ran both N at every point (its figures are the CI columns of doc/crossings.md):

| Corner, chosen N | Ripple | Ring, N = 14 and 18 (%/%) | Pad, N = 14 and 18 (%/%) | Chosen N larger, ring and pad |
|---|---|---|---|---|
| tt, 18 | 100 kHz | 0.0053, 0.0066 | 0.0055, 0.0068 | yes, yes |
| tt, 18 | 1 MHz | 0.0056, 0.0054 | 0.0087, 0.0091 | no, yes |
| tt, 18 | 5 MHz | 0.0131, 0.0122 | 0.0349, 0.0330 | no, no |
| ss_hot, 14 | 100 kHz | 0.0043, 0.0050 | 0.0040, 0.0047 | no, no |
| ss_hot, 14 | 1 MHz | 0.0046, 0.0071 | 0.0107, 0.0132 | no, no |
| ss_hot, 14 | 5 MHz | 0.0179, 0.0173 | 0.0479, 0.0456 | yes, yes |
| ff_cold, 14 | 100 kHz | 0.0122, 0.0110 | 0.0125, 0.0109 | yes, yes |
| ff_cold, 14 | 1 MHz | 0.0111, 0.0091 | 0.0120, 0.0102 | yes, yes |
| ff_cold, 14 | 5 MHz | 0.01205, 0.01205 | 0.0242, 0.0242 | equal, yes |

The chosen N gives the larger figure at every frequency at ff_cold, at 5 MHz at ss_hot, where the largest figure of all stands (0.0479 at the pad), and at 100 kHz at tt. It does not at tt and 5 MHz, where N = 14 reads 8 % higher at the ring and 6 % higher at the pad, 2.5 to 3 times the fit's standard error there, nor at ss_hot and 1 MHz, where N = 18 reads 0.0071 against 0.0046 at the ring and 0.0132 against 0.0107 at the pad. At ss_hot and 100 kHz and at tt and 1 MHz the two N differ by less than the fit's standard error (see Sign-off cost). The largest figure of each corner over the three frequencies therefore falls at tt, from 0.0131 to 0.0122 %/% at the ring and from 0.0349 to 0.0330 %/% at the pad, and stays as it was at ss_hot and ff_cold. signoff/pending records this as pushing_lock_point.

## Measurement

The ring's rising crossings of half the mean V_REG and the pad's rising crossings of VDD/2 give the edges. The frequency is taken over every run of N consecutive cycles, one FB period, so that any pattern that repeats with the divider's cycle averages out. Each run of N cycles is one sample, and the least-squares model is a drift polynomial in (t - t_mid) plus A cos(2π f t + φ) at the known ripple frequency, each term averaged over the same N cycles. The supply at the pll_core pin is fitted to the same model with trapezoid weights, because the simulator crowds its points at every edge. The figure is (A / offset) of the frequency divided by (A / offset) of VDD, in %/%, and the phase is that of the frequency against VDD (0 when the frequency rises with VDD).

| Ripple | Window after 150 ns of settling | Drift terms | Simulated |
|---|---|---|---|
| 5 MHz | two periods, 400 ns | offset, slope, curve | 0.55 µs |
| 1 MHz | one period | offset, slope, curve | 1.15 µs |
| 100 kHz | a fifth of the period and 10 ns, 2.01 µs | offset only | 2.16 µs |

Where the window holds whole periods the drift has a slope and a second-order term, which take out what remains of the start. A window of half a period or more can carry a slope, and a window shorter than that can carry none, because a slope and a quarter of a sinusoid can't be told apart. At 100 kHz the fit therefore rests on the start state above, and any drift left in the run goes straight into the figure. The fit refuses samples that span less than a fifth of a period. The first and last runs of N cycles lie up to one ring cycle inside the window, so the 100 kHz window holds 10 ns more than that.

Over a fifth of a period the in-phase part of the fit rests on the slope of the frequency and the quadrature part on its curvature, so the 100 kHz figure is the less certain one. The simulator adds its own frequency error, which shifts when the pattern of time steps within a ring cycle changes. In build/pushing2/pre_ss_hot_1e5 at N = 14 the steps locked from 53.3 to exactly 52.0 a cycle at 1.55 µs, and the frequency stepped down by 28 ppm with V_REG (15 µV) at that moment, which the fit took as a quadrature part (phase 95°). At ff_cold, N = 14 (build/pushing2/pre_ff_cold_1e5), the frequency wandered by up to 20 ppm about its trend with the step count moving between 58.0 and 58.9 a cycle. A 1 % ripple moves the frequency by 10 ppm for each 0.001 %/%, so these steps and wanders put about ±0.005 %/% on a 100 kHz figure. A regression of the frequency on the VDD of the same run, which reads only the in-phase part, is given beside the 100 kHz figures for comparison. At 1 MHz and 5 MHz the drift terms take most of such a step out.

### Standard error

Each figure is printed with its standard error, the fit's own noise. `fundamental` returns the standard error of the fitted amplitude (amplitude_err) from the covariance of its cosine and sine terms, which comes from the least-squares residual, and `pushing` divides it by the offset and the VDD ripple and adds the supply fit's share in quadrature. Neighbouring runs of N cycles share all but one cycle, so their residuals are not independent. The covariance is therefore the Newey–West estimate, with residual products up to 2N samples apart under Bartlett weights and the degrees of freedom counted in runs of N, because the plain formula reads the noise two to four times low where the simulated frequency wanders from cycle to cycle. On synthetic clocks whose periods carry white noise, the estimate gives 0.75 to 1.0 times the scatter of the figure over 40 seeds at 5 MHz, 1 MHz and 100 kHz. White noise on the edge times alone cancels between overlapping runs, and the estimate then reads two to four times high. At the 28 ps step cap the pad's crossings carry about 3 ps rms of such edge noise and the ring's about 0.3 ps (from the correlation of successive periods in build/pushing_quarter_ff_cold_1e5), so the pad's error is the more pessimistic. A step-pattern lock as described above acts on the whole window like a drift, and the error does not hold it.

### Window at 100 kHz

The 100 kHz window was chosen by refitting one full-length run at each corner over shorter windows, with the edges from the run's pushing_points.npz and VDD from its raw file. The full length is the quarter period (2.5 µs), the bench's window before. A shorter window is kept only if its figure, at the ring and at the pad, stays within the quarter-period figure's standard error at tt, ss_hot and ff_cold. The runs are build/pushing_quarter_ss_hot_1e5 and build/pushing_quarter_ff_cold_1e5 (N = 14, the chosen point) and, at tt, the N = 18 run of build/base/pushing, a run of the bench with both N.

Figures in %/% with their standard errors:

| Window (µs) | tt ring | tt pad | ss_hot ring | ss_hot pad | ff_cold ring | ff_cold pad |
|---|---|---|---|---|---|---|
| 2.01 | 0.0069 ± 0.0010 | 0.0064 ± 0.0021 | 0.0036 ± 0.0006 | 0.0048 ± 0.0024 | 0.0119 ± 0.0015 | 0.0121 ± 0.0047 |
| 2.05 | 0.0070 ± 0.0010 | 0.0072 ± 0.0025 | 0.0034 ± 0.0004 | 0.0036 ± 0.0008 | 0.0107 ± 0.0015 | 0.0095 ± 0.0022 |
| 2.125 | 0.0074 ± 0.0010 | 0.0065 ± 0.0020 | 0.0035 ± 0.0005 | 0.0043 ± 0.0019 | 0.0107 ± 0.0013 | 0.0107 ± 0.0035 |
| 2.25 | 0.0078 ± 0.0009 | 0.0082 ± 0.0023 | 0.0036 ± 0.0008 | 0.0038 ± 0.0015 | 0.0109 ± 0.0011 | 0.0113 ± 0.0032 |
| 2.375 | 0.0068 ± 0.0008 | 0.0065 ± 0.0017 | 0.0041 ± 0.0011 | 0.0040 ± 0.0018 | 0.0115 ± 0.0010 | 0.0119 ± 0.0032 |
| 2.5 | 0.0066 ± 0.0007 | 0.0068 ± 0.0016 | 0.0043 ± 0.0010 | 0.0040 ± 0.0016 | 0.0122 ± 0.0009 | 0.0125 ± 0.0032 |

At 2.01 µs every figure stays within the noise of the quarter period's, so the bench uses it, 2.16 µs of simulation against 2.65 µs. The windows from 2.05 to 2.25 µs miss at the ring at ff_cold, and those of 2.125 and 2.25 µs at tt, by up to 1.75 standard errors, so the figure wanders from one window to the next by about its own noise, and the 2.01 µs window agrees with the quarter period to within that noise only. The largest such wander, 0.0015 %/%, is 3 % of the limit.

The bench prints each row's figure with its standard error (pushing_pct_per_pct and pushing_pct_per_pct_err at the ring, pushing_pad_pct_per_pct and pushing_pad_pct_per_pct_err at the pad), K_VCO VDD / f at both N, the N that ran (n), its band, the V_REG set and measured, the V_CP found, the mean frequency and its error against N × 40 MHz, the VDD ripple found at the pin, the phase at the ring and at the pad, the FB periods counted with their least and greatest count, and the run's CPU seconds (cpu_s).

## Results

With the whole divider and the driver of attempt 2 in doc/attempts/pushing_pad.md, the bench gave the figures below on the extracted oscillator cell, with every other block on the schematic, while it still ran both N and fitted 100 kHz over a quarter period. All nine points are one run, `signoff sim signoff/pll.toml pushing --corner tt,ss_hot,ff_cold -j 2 --out build/push_final`, on a machine that ran about eight simulations at once. Every FB period that was counted held exactly N ring cycles. The phase is that of the pad's frequency against VDD, and CPU is the run's total (cpu_s).

| Corner | Ripple | Ring, worst N (%/%) | Pad, worst N (%/%) | Ring, N = 14 and 18 | Pad, N = 14 and 18 | Phase at the pad (°) | FB periods counted, N = 14 and 18 | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 100 kHz | 0.0066 (18) | 0.0068 (18) | 0.0053, 0.0066 | 0.0055, 0.0068 | 171, -174 | 99, 99 | 1103 |
| tt | 1 MHz | 0.0056 (14) | 0.0091 (18) | 0.0056, 0.0054 | 0.0087, 0.0091 | 121, 116 | 39, 39 | 499 |
| tt | 5 MHz | 0.0131 (14) | 0.0348 (14) | 0.0131, 0.0122 | 0.0348, 0.0330 | 88, 91 | 15, 15 | 294 |
| ss_hot | 100 kHz | 0.0050 (18) | 0.0047 (18) | 0.0043, 0.0050 | 0.0040, 0.0047 | 164, -172 | 99, 99 | 980 |
| ss_hot | 1 MHz | 0.0071 (18) | 0.0132 (18) | 0.0046, 0.0071 | 0.0107, 0.0132 | 101, 83 | 39, 39 | 467 |
| ss_hot | 5 MHz | 0.0179 (14) | 0.0479 (14) | 0.0179, 0.0173 | 0.0479, 0.0455 | 82, 79 | 15, 15 | 250 |
| ff_cold | 100 kHz | 0.0122 (14) | 0.0125 (14) | 0.0122, 0.0110 | 0.0125, 0.0109 | -174, -179 | 99, 99 | 1155 |
| ff_cold | 1 MHz | 0.0111 (14) | 0.0120 (14) | 0.0111, 0.0091 | 0.0120, 0.0102 | 153, 149 | 39, 39 | 534 |
| ff_cold | 5 MHz | 0.0121 (18) | 0.0242 (14) | 0.0120, 0.0121 | 0.0242, 0.0242 | 113, 109 | 15, 15 | 370 |

The ring and the pad meet 0.05 %/% at every point. The largest pad figure is 0.0479 %/% at ss_hot, 5 MHz and N = 14, and the largest ring figure is 0.0179 %/% at the same point. The nine points took 5652 s of CPU together, against 3729 s for the CI run with the stand-in. At ss_hot the 100 kHz figure is 0.0050 %/% at the ring, against 0.0158 in the CI run with the stand-in below. That point was not run with the stand-in and the new driver, so it is not known how much of the difference comes from the divider and how much from the simulator's step pattern described under Measurement. doc/plots/pushing_CORNER.png is drawn from the 5 MHz runs of build/push_final.

The pump trim's bits TRIM0 to TRIM4 are held at the nominal T = 32, each through 1 kΩ from a source of its own that carries the same rippled supply (`spice.trim_lines`). At tt and 5 MHz (N = 14, band 3) the bench gives 0.01124 ± 0.00034 %/% at the ring and 0.03304 ± 0.00109 %/% at the pad, against 0.01166 ± 0.00040 and 0.03336 ± 0.00073 on the parent commit eb6ce42 (`signoff sim signoff/pll.toml pushing --corner tt --at ripple_hz=5e6 -j 1`, in /work/runs/pump/pushing_tt_5mhz and in a copy of eb6ce42 into /work/runs/pump/base_runs/pushing_tt_5mhz). Both moves are within about one standard error of the fits.

### Earlier figures

On the extracted oscillator cell, with the divider's 21.3 fF stand-in and the earlier driver (four standard-threshold stages with a taper of 3.5), the clean-clone CI run (`signoff run signoff/pll.toml`, build/signoff/pll/spec/pushing) gave the worst of N = 14 and 18 below.

| Corner | Ring, 0.1 / 1 / 5 MHz (%/%) | Pad, 0.1 / 1 / 5 MHz (%/%) | CPU of the three runs (s) |
|---|---|---|---|
| tt | 0.0056 / 0.0064 / 0.0143 | 0.0055 / 0.0099 / 0.0401 | 1217 |
| ss_hot | 0.0158 / 0.0070 / 0.0187 | 0.0154 / 0.0152 / 0.0532 | 1167 |
| ff_cold | 0.0101 / 0.0087 / 0.0107 | 0.0101 / 0.0112 / 0.0272 | 1345 |

The pad missed at ss_hot and 5 MHz (0.0532 at N = 14 and 0.0513 at N = 18), as on the schematic. The tables below are from the schematic ring and level shifter with wire estimates, before the cell was drawn.

Each run is `signoff sim signoff/pll.toml pushing --corner CORNER --at ripple_hz=F --out RUN`, and every run used the same spice/ netlists, those of the op-amp with lvt folding devices and the pump with mirror units of four times the gate area. The band tables were regenerated while the runs went on, and the three runs started after that (tt at 100 kHz and 1 MHz, ss_hot at 1 MHz) set V_REG within 0.5 mV of the others, in the same bands. The phase is that of the ring's frequency against VDD for N = 14 and 18. CPU is the run's total as printed (cpu_s), on a machine that ran eight to nine simulations at once.

| Corner | Ripple | Ring, worst N (%/%) | Pad, worst N (%/%) | Ring, N = 14 and 18 | Pad, N = 14 and 18 | Phase (°) | CPU (s) | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 100 kHz | 0.0091 (14) | 0.0092 (14) | 0.0091, 0.0075 | 0.0092, 0.0076 | -160, -179 | 535 | build/pushing2/fin_tt_1e5 |
| tt | 1 MHz | 0.0072 (18) | 0.0100 (18) | 0.0037, 0.0072 | 0.0083, 0.0100 | 134, 160 | 238 | build/pushing2/fin_tt_1e6 |
| tt | 5 MHz | 0.0113 (18) | 0.0357 (14) | 0.0113, 0.0113 | 0.0357, 0.0356 | 97, 113 | 148 | build/pushing2/pre_tt_5e6 |
| ss_hot | 100 kHz | 0.0192 (14) | 0.0190 (14) | 0.0192, 0.0020 | 0.0190, 0.0023 | -165, 165 | 535 | build/pushing2/fin_ss_hot_1e5 |
| ss_hot | 1 MHz | 0.0080 (14) | 0.0139 (14) | 0.0080, 0.0066 | 0.0139, 0.0130 | 126, 75 | 245 | build/pushing2/fin_ss_hot_1e6 |
| ss_hot | 5 MHz | 0.0252 (18) | 0.0554 (18) | 0.0219, 0.0252 | 0.0534, 0.0554 | 83, 71 | 104 | build/pushing2/fin_ss_hot_5e6 |
| ff_cold | 100 kHz | 0.0126 (14) | 0.0127 (14) | 0.0126, 0.0114 | 0.0127, 0.0118 | -169, -176 | 668 | build/pushing2/fin_ff_cold_1e5 |
| ff_cold | 1 MHz | 0.0097 (18) | 0.0108 (18) | 0.0087, 0.0097 | 0.0089, 0.0108 | 177, 171 | 259 | build/pushing2/pre_ff_cold_1e6 |
| ff_cold | 5 MHz | 0.0116 (18) | 0.0261 (18) | 0.0106, 0.0116 | 0.0241, 0.0261 | 157, 150 | 177 | build/pushing2/fin_ff_cold_5e6 |

At 100 kHz the regression of the frequency on VDD over the same window (in-phase part only, sign kept) gives, for N = 14 and 18, -0.0134 and -0.0026 %/% at the ring at ss_hot (build/pushing2/fin_ss_hot_1e5), -0.0053 and -0.0074 %/% at tt (build/pushing2/fin_tt_1e5) and -0.0098 and -0.0105 %/% at ff_cold (build/pushing2/fin_ff_cold_1e5), with the pad within 0.001 of the ring. The ss_hot figure at N = 14 (0.0192) is the simulator's step lock described under Measurement. Its time steps locked from 53.3 to 52.0 a cycle after about 0.9 µs and the frequency stepped down by about 30 ppm. The same point gave 0.0061 %/% in build/pushing2/pre_ss_hot_1e5 (an earlier op-amp), where the lock came at 1.55 µs. At N = 18 the step count held at 52.2 a cycle and the figure is 0.0020. The 100 kHz figure at ss_hot and N = 14 is therefore not resolved, and the bench's printed worst for that point is the lock, not the pushing.

The ring meets 0.05 %/% at every point, with its largest figure, 0.0252 at N = 18, at ss_hot and 5 MHz. The pad misses at ss_hot and 5 MHz (0.0554 at N = 18 and 0.0534 at N = 14), where the level shifter's and driver's delay on raw VDD adds to the ring's own pushing, and meets at every other point, with 0.0357 at tt and 5 MHz next. At 5 MHz the frequency leads VDD by 70 to 115° at ss_hot and tt, and at ff_cold it falls as VDD rises (150 to 160°), at 100 kHz as well. At ss_hot, 1 MHz and N = 18 the earlier bench, which started the plates from the operating point, printed 0.0156 %/% at the ring where subtracting a run without ripple gave 0.0093 (build/pushing/ss_hot_1e6_final and reference_ss_hot_n18, an earlier op-amp), and this bench gives 0.0066.

The nine runs took 2909 s of CPU together on the loaded machine (about 7500 s before), of which the three 100 kHz runs took 1738 s. On the schematic oscillator cell the whole divider more than doubled the cost of a run (272 against 112 s at ss_hot and 5 MHz).

The clean-clone CI run of commit c64558d (`signoff run signoff/pll.toml`, pushing bench) printed the worst pushing at the pad as 0.0349, 0.0479 and 0.0242 %/% and at the ring as 0.0131, 0.0179 and 0.0122 %/% at tt, ss_hot and ff_cold, the figures above to their rounding.

## Sign-off cost

The bench was the largest CPU item of the sign-off, 8252 s over its nine points in the clean-clone CI run of c64558d, because every point ran N = 14 and N = 18 and each 100 kHz point simulated 2.65 µs. It now runs one lock point (see Lock points) and fits 100 kHz over 2.01 µs (see Window at 100 kHz). The step cap of 50 steps a target cycle and the whole divider stay (see Time step and Divider). The table gives each point before, from that CI run with the worst N in parentheses, and after, from the run named, with the N that ran and the standard error of each figure. Every figure is from the extracted oscillator cell with every other block on the schematic. The after runs shared the machine with other work, at loads from 2 to 9, so their CPU reads high against the CI run's.

| Corner | Ripple | Ring before (%/%) | Ring after (%/%) | Pad before (%/%) | Pad after (%/%) | CPU before (s) | CPU after (s) | Run after |
|---|---|---|---|---|---|---|---|---|
| tt | 100 kHz | 0.0066 (18) | 0.0069 ± 0.0010 (18) | 0.0068 (18) | 0.0064 ± 0.0021 | 1587 | 850 | build/pushing_new_tt_1e5 |
| tt | 1 MHz | 0.0056 (14) | 0.0054 ± 0.0003 (18) | 0.0091 (18) | 0.0091 ± 0.0005 | 640 | 449 | build/pushing_new_tt_1e6 |
| tt | 5 MHz | 0.0131 (14) | 0.0122 ± 0.0003 (18) | 0.0349 (14) | 0.0330 ± 0.0008 | 332 | 303 | build/pushing_new_tt_5e6 |
| ss_hot | 100 kHz | 0.0050 (18) | 0.0036 ± 0.0006 (14) | 0.0047 (18) | 0.0048 ± 0.0024 | 1519 | 599 | build/pushing_new_ss_hot_1e5 |
| ss_hot | 1 MHz | 0.0071 (18) | 0.0046 ± 0.0005 (14) | 0.0132 (18) | 0.0107 ± 0.0010 | 646 | 422 | build/pushing_new_ss_hot_1e6 |
| ss_hot | 5 MHz | 0.0179 (14) | 0.0179 ± 0.0004 (14) | 0.0479 (14) | 0.0479 ± 0.0010 | 341 | 204 | build/pushing_new_ss_hot_5e6 |
| ff_cold | 100 kHz | 0.0122 (14) | 0.0119 ± 0.0015 (14) | 0.0125 (14) | 0.0121 ± 0.0047 | 1692 | 730 | build/pushing_new_ff_cold_1e5 |
| ff_cold | 1 MHz | 0.0111 (14) | 0.0111 ± 0.0006 (14) | 0.0120 (14) | 0.0120 ± 0.0021 | 958 | 505 | build/pushing_new_ff_cold_1e6 |
| ff_cold | 5 MHz | 0.0121 (18) | 0.0120 ± 0.0004 (14) | 0.0242 (14) | 0.0242 ± 0.0015 | 539 | 201 | build/pushing_new_ff_cold_5e6 |

A point whose N and window did not change gives the same figures as before to their last digit, and its standard error holds for the before figure as well. At 100 kHz the quarter-period figures of the chosen N were 0.0066 ± 0.0007, 0.0043 ± 0.0010 and 0.0122 ± 0.0009 at the ring and 0.0068 ± 0.0016, 0.0040 ± 0.0016 and 0.0125 ± 0.0032 at the pad (tt, ss_hot, ff_cold), and every after figure there lies within them (see Window at 100 kHz). The figures that fell by more than their noise are those at tt and 5 MHz and at ss_hot and 1 MHz, where the other N pushes more (see Chosen lock point against the other), and the ring's at ss_hot and 100 kHz, where the other N and the shorter window each take off about one standard error. The largest figure stays 0.0479 ± 0.0010 %/% at the pad at ss_hot and 5 MHz. The nine runs after took 4263 s of CPU together at their loads.

To compare CPU under one load, the bench before this change and the present bench were started together on the tt point at 100 kHz, and another run of the present bench took the new one's place beside the old one once it had finished: 2072 s (1084 s of it for N = 18, build/pushing_same_old_tt_1e5) against 954 s (build/pushing_same_new_tt_1e5), 46 % of the point. The present bench at the CI run's load is estimated from that run's own CPU of the chosen N at each point (cpu_n14_s or cpu_n18_s, which hold the same decks at 1 and 5 MHz), with the 100 kHz points scaled by 0.88, the new run's 954 s against the 1084 s that the old one spent on N = 18: about 3790 s for the nine points against 8252 s, 46 % of it. Dropping the divider would have cut about 40 % more (see Divider), but it moved both figures by more than their noise.

The clean-clone CI run of 42cf019, on the merged oscillator netlist with eight jobs at once, took 4202 s for the nine points: 820, 492 and 263 s at tt, 633, 387 and 212 s at ss_hot and 766, 435 and 194 s at ff_cold for 0.1, 1 and 5 MHz. Its figures are 0.0069, 0.0056 and 0.0121 %/% at the ring and 0.0058, 0.0082 and 0.0331 at the pad at tt, 0.0059, 0.0049 and 0.0180 and 0.0048, 0.0108 and 0.0478 at ss_hot, and 0.0097, 0.0094 and 0.0119 and 0.0121, 0.0087 and 0.0246 at ff_cold.

Against the runs after in the table above, which simulated signoff's own extraction of the oscillator with every finger a device, the largest point of each corner moved by 0.0004 %/% or less, and the 5 MHz points by less than their standard error. The 100 kHz point at ss_hot moved from 0.0036 to 0.0059 %/% at the ring, and the 1 MHz point at ff_cold from 0.0111 to 0.0094 at the ring and from 0.0120 to 0.0087 at the pad, by more than their standard errors but within the ±0.005 %/% that the simulator's time-step pattern puts on such points (Measurement). Which of the two netlists the difference follows was not run down.

The clean-clone CI run of d293831 runs the tt points at N = 14 in band 3, the steepest point over the bands that pll_ctrl can keep (K_VCO VDD / f 3.57, against 3.12 in band 4 and 3.23 at N = 18; DR19), and took 4354 s for the nine points: 786, 447 and 274 s at tt, 692, 372 and 205 s at ss_hot and 833, 489 and 256 s at ff_cold. Its figures are 0.0088, 0.0053 and 0.0115 %/% at the ring and 0.0077, 0.0090 and 0.0333 at the pad at tt, 0.0054, 0.0053 and 0.0179 and 0.0045, 0.0110 and 0.0472 at ss_hot, and 0.0104, 0.0102 and 0.0134 and 0.0091, 0.0098 and 0.0237 at ff_cold. The largest point stays the pad at ss_hot and 5 MHz.

In the clean-clone CI run of 47bcc06, with the re-extracted oscillator cell inside its guard rings and the enable devices of DR22, the worst points are 0.0117, 0.0189 and 0.0120 %/% at the ring and 0.0346, 0.0485 and 0.0239 %/% at the pad at tt, ss_hot and ff_cold, each at 5 MHz (0.0115, 0.0179 and 0.0134, and 0.0333, 0.0472 and 0.0237 in the run of d293831). The largest move, 0.0010 %/% at the ring at ss_hot, is 2.2 times that point's standard error (0.00046 %/%), and was not traced to one of the two changes. The pad at ss_hot keeps 3 % margin to the project's 0.05 %/%.

## Running it

`signoff sim signoff/pll.toml pushing --corner CORNER --at ripple_hz=5e6` runs one corner at one frequency. `python3 -m pll.pushing plot RUN_FOLDER PNG` draws the frequency deviation at the ring and at the pad for each N against 0.05 times the VDD deviation, from pushing_points.npz in a run folder. `make pushing CORNER=...` runs the 5 MHz point and redraws the corner's plot.
