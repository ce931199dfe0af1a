# Model agreement with the transistor loop

The specification holds the sampled loop model within 20 % of the transistor loop on the response to a phase or frequency step, at every corner. The loop bench (pll/loop.py) starts the model from the transistor run's own state at the close (band, V_REG, the first cycle's phase error) with parameters from the blocks figures of the same run, and compares the per-cycle phase error at the PFD over the settling run as an RMS difference, in per cent of the transistor trajectory's RMS. Every figure below is the model against the schematic.

## Attempts

| Attempt | Change | tt | ss_hot | ff_cold | Cause |
|---|---|---|---|---|---|
| 1 | first comparison, each FB edge paired with its nearest REF edge | 24.5 % (build/loop/final2_tt) | refused: the error passed 12.5 ns | 23.9 % (build/loop/final3_ff_cold) | the pairing allowed only half a period, while the tristate PFD spans a whole period either way |
| 2 | edges paired by count as the PFD pairs them, with cycle slips counted (recomputed from the same runs, then one new run at tt) | 24.5 %, and 23.9 % in build/agree/tt | 10.9 % | 23.9 % | see below |
| 3 | the regulator's pulse response and the ring's offset in pll_core, both measured by the blocks bench of the same run, taken into the model | 2.9 % (build/agree3/r2_tt) | 16.9 % (build/agree3/r2_ss_hot) | 5.2 % (build/agree3/r2_ff_cold) | met, see below |
| 4 | the area of V_CP - V_REF that each comparison and the fall of CAL leave, measured by the loop bench's own area run and added to the ring's count (extracted oscillator cell) | 1.57 % (/work/runs/acq/loop_tt_final) | 12.25 % (/work/runs/acq/loop_ss_hot_final) | 8.60 % (/work/runs/acq/loop_ff_cold_final) | met, see below |

The inputs of the model were checked against attempt 2's runs. The band and V_REG at the close, the first cycle's error and the close timing are the run's own. Each FB period's frequency matches the band table at that period's mean V_REG within 0.1 % at tt and 0.14 % at ff_cold. The model's filter, driven by the run's own pump pulses, ends within 0.02 mV of the run's V_REG at tt. A third of the op-amp's second pole or ten times its first pole moves the figure by less than a point.

The difference sits in the regulator's large-signal response. During the long pump pulses of acquisition (5 to 6 ns, cycles 4 to 20 at tt) each pulse puts a 40 to 70 mV step on V_CP, the op-amp's input pair runs near weak inversion, and the mean of V_CP - V_REF over each period falls 5.3 mV below its lock value, with V_REG following. This acts as about 30 % more proportional gain than the small-signal path that the blocks bench measures. Scaling R2 by 1.3 brings the figure to 5 % at tt and 10 % at ff_cold, which shows the cause, but such a factor would be fitted to the answer and is not used. At ss_hot and ff_cold the run's V_REG also ends 1.6 and 2.7 mV above the model's when the model's filter is driven by the run's own pulses, which points to a charge or initial-state difference not yet found.

### Attempt 3

The blocks bench now runs pll_core itself with the divider's output cut from FB and drives REF and FB from the testbench (`blocks.pulse_figures`, doc/blocks/measure.md). From the CAL preset at V_MID it applies trains of six pump pulses with FB late, and then early, by 1, 3 and 6 ns, each after three periods in phase. The per-period mean of V_REG gives each train's proportional resistance R_p, and the model drives its own linear filter through the same sequence and analysis. The difference is added to the model's ring count at each comparison (doc/blocks/model.md). The phase margin and bandwidth stay on the small-signal path.

| Figure (blocks bench in the loop runs, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| R_p, FB late by 1 / 3 / 6 ns (Ω) | 1509 / 1441 / 1475 | 1426 / 1621 / 1611 | 1119 / 1208 / 1316 |
| R_p, FB early by 1 / 3 / 6 ns (Ω) | 2246 / 2690 / 2429 | 2420 / 2725 / 2767 | 2333 / 2444 / 1957 |
| R_p of the model's linear filter on the same trains (Ω) | 1878 to 1910 | 2023 to 2103 | 1653 to 1663 |
| ring in pll_core, CLK at the mean V_REG | 692.32 MHz at 1.1705 V | 736.68 MHz at 1.1106 V | 689.86 MHz at 1.2296 V |
| ring_offset_mv | 3.58 | 6.29 | 2.45 |
| cpu_pulse_s | 339 | 308 | 359 |

The regulator does not simply add proportional gain. Trains that raise V_REG (FB late) give 20 to 32 % less proportional area than the linear filter, and trains that lower it give 16 to 47 % more, already at 1 ns. The 1 ns figures moved by up to 5 % between two runs of the same deck (build/agree3/r1_CORNER and r2_CORNER), so they carry some noise.

Since attempt 2 the oscillator cell holds the ring and the level shifter in one leaf, and the loop at tt now runs in band 3. The runs build/agree3/r1_CORNER carried the pulse term alone. With it the figure fell from 28.4, 65.8 and 24.8 % (the same runs with the model on its linear filter, recomputed) to 16.8, 45.1 and 13.3 %. At ss_hot the transistor loop locked at V_REG = 1.0976 V where the model locked at 1.0922 V, and at tt and ff_cold 3.7 and 2.5 mV above the model. The ring bench supplies each ring from a source through 1 Ω, and under its own regulator in pll_core the ring needs a few millivolts more V_REG for the same frequency. The pulse run now also measures the ring's frequency and mean V_REG during its periods in phase, and the loop comparison moves the band table by the resulting offset (`loop.ring_offset`). The offset was measured in the blocks bench and not set from the loop run, and it puts the model's lock at 1.1915, 1.0985 and 1.2549 V against the transistor loops' 1.1916, 1.0977 and 1.2550 V.

| Model (against the same transistor runs) | tt | ss_hot | ff_cold |
|---|---|---|---|
| linear filter, ring bench table (r1, recomputed) | 28.4 % | 65.8 % | 24.8 % |
| pulse term, ring bench table (r1) | 16.8 % | 45.1 % | 13.3 % |
| linear filter, table moved by the ring offset (r2, model_error_linear_pct) | 17.2 % | 20.8 % | 18.2 % |
| pulse term, table moved by the ring offset (r2, model_error_pct) | 2.9 % | 16.9 % | 5.2 % |

Every run locked with no cycle slip. The model's phase margin and bandwidth are the same with and without the pulse term (59.9°, 1.39 to 1.57 MHz at tt, 63.1°, 1.33 to 1.50 MHz at ss_hot, 55.6°, 1.49 to 1.69 MHz at ff_cold, model with the blocks figures of the r2 runs).

### Attempt 3 on the extracted oscillator cell

The same model then ran against the loop with the extracted oscillator cell (`signoff sim signoff/pll.toml loop --corner CORNER --out build/ext3_loop_CORNER`, model and extracted cell with the schematic blocks).

| Model (against the same transistor runs) | tt | ss_hot | ff_cold |
|---|---|---|---|
| linear filter, table moved by the ring offset (model_error_linear_pct) | 16.9 % | 22.5 % | 21.8 % |
| pulse term, table moved by the ring offset (model_error_pct) | 4.2 % | 27.7 % | 9.3 % |
| ring_offset_mv | 1.19 | 1.66 | 0.86 |

Most of the ring offset of the schematic runs above was a measurement error of the blocks bench, not of the ring. Its rings were read at the level shifter's output, whose self-bias still drifts during the 30 ns runs, and that read the ring 0.6 to 0.85 % fast. The rings are now read at the ring's own output (rout), and the offset that remains is 0.9 to 1.7 mV. Without the pulse term and without the offset, the extracted cell gave 24.7, 44.2 and 24.4 % (build/ext2_loop_CORNER).

At ss_hot the loop starts in band 0, only 1 % fast, so its acquisition is short (transistor RMS 311 ps over 154 cycles, against 836 ps at tt). The first 20 cycles carry most of the difference (206 ps RMS). The transistor error falls from 1.93 ns to 0.78 ns in four cycles and the model with the pulse term to 1.11 ns, because the pulse run measures less proportional area for FB late (1379 to 1636 Ω against about 2050 Ω on the linear filter) while the loop's first comparisons act with more. The tail adds the transistor loop's static phase error of -34 ps, which the model does not hold. The row therefore still misses at ss_hot after three recorded attempts.

### Attempt 4

By the clean-clone CI run of bf1b16b the acquisition row stood on the small-signal model at 14.15 % at tt, 18.99 % at ss_hot and 20.65 % at ff_cold, against 20 %. The loop bench of this attempt gives the same transistor runs (20.65 % again at ff_cold on the unchanged tree, /work/runs/acq/loop_ff_cold_base), and it prints the small-signal figure beside the new one (model_error_acquisition_linear_pct).

The first 0.9 µs of the ff_cold loop deck were run again with the op-amp's and the pump's inner nodes saved (/work/runs/acq/diag_ff_cold, and the first 30 periods after the close at ss_hot in diag_ss_hot, schematic runs with the extracted oscillator cell). At ff_cold the loop starts 4.4 % slow in band 5, FB falls up to 6 ns behind, and each comparison sinks 49 µA from V_CP for that long. The pump holds its current through every pulse, with the sink's output node at 0.75 to 0.93 V and the source's at 0.99 to 1.20 V, so its compliance is not reached. The charge that reaches C1 and C2 in the area run below was within 3 % of I_CP times the width at 0.5 ns and within 1 % from 2 ns. The op-amp is where the loop leaves its linear model. V_CP falls 49 mV below V_REF within a nanosecond of a long pulse's start and climbs back only slowly, while the pass gate falls about 16 mV/ns. After the pulse V_CP jumps 40 mV above V_REF and the gate rises at 30 to 40 mV/ns. The op-amp's dc output current with its output held at the gate's level shows why (/work/runs/acq/dc, scratch deck of the op-amp alone at ff_cold): 3.0 to 3.1 mS from 10 to 60 mV below balance, 4.5 mS at balance and 7.2 to 8.9 mS from 10 to 20 mV above it, so the gate is pulled down, which raises V_REG, more weakly than it is pulled up. Every pulse therefore leaves V_CP below V_REF on average. Over each period of the long pulses the mean of V_CP - V_REF was 6.8 mV against 2.9 mV in lock, which is 97 mV ns a comparison, while the linear filter driven by the same filter current leaves almost none. V_REG = V_CP - (V_CP - V_REG), and the second term is the filter's charge, so V_REG carries the same area, and the late FB is corrected more slowly than the small-signal model corrects it. The regulator, filter and ring of band 5 alone, driven by the loop's own filter current, gave the loop's period means within 0.15 mV after its first period (/work/runs/acq/reg, -6.74 to -6.90 mV against -6.74 to -6.76 mV). With a resistor in place of the ring the gate sat 45 mV lower and V_REG rang longer, so the ring must be in the deck that measures the area.

At ss_hot the loop starts only 1 % fast in band 0, so the first errors are short, and there the fall of CAL shows instead. The CAL run lasts only 60 to 85 ns from the operating point, the preset has not settled when CAL falls, and V_CP then sits a few millivolts above its rest for two to three periods (226 mV ns in the area run below). This area raises V_REG and corrects the late FB faster than the model did, which is the ss_hot difference that attempt 3 described.

The loop bench's own blocks pass now holds an area run (`blocks.area_figures`, doc/blocks/measure.md). It runs the bias, pump, regulator, filter and the ring of the loop's band from the CAL preset at V_MID, drives the pump's switches as the PFD does, and gives the area of V_CP - V_REF that one comparison with FB late or early by 0.5, 1, 2, 4 and 8 ns leaves beyond the comparisons in phase, and the area that the fall of CAL leaves. These become the LoopParameters fields vcp_area_widths_s, vcp_area_late_vs, vcp_area_early_vs and vcp_area_release_vs, and SampledLoop adds K_VCO times the area of each comparison, and the release's area at the first comparison, to the ring's count (doc/blocks/model.md). Nothing in them comes from the loop's trajectory.

| Area run, schematic with the extracted oscillator cell (mV ns) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 2 | 0 | 5 |
| FB late by 0.5 / 1 / 2 / 4 / 8 ns | -5.2 / -12.4 / -30.3 / -65.8 / -109.3 | -3.6 / -7.3 / -19.4 / -45.5 / -95.0 | -7.3 / -18.3 / -44.9 / -84.0 / -96.2 |
| FB early by 0.5 / 1 / 2 / 4 / 8 ns | -9.1 / -28.0 / -71.2 / -133.0 / -148.2 | -6.7 / -21.1 / -56.9 / -128.5 / -213.0 | -14.4 / -39.8 / -81.8 / -104.3 / -98.5 |
| fall of CAL | +127.5 | +226.5 | +67.2 |
| cpu_area_s | 60.4 | 60.9 | 62.9 |

Every area but the release's is negative, whichever way the pulse pushed V_CP, and it grows with the width. At ff_cold it settles between 4 and 8 ns. The area run adds 60 to 63 s of CPU to a loop bench of 863 to 1178 s on this machine (cpu_s of the runs below), about 185 s over the three corners.

| Acquisition figure (loop bench, schematic with the extracted oscillator cell) | tt (loop_tt_final) | ss_hot (loop_ss_hot_final) | ff_cold (loop_ff_cold_final) |
|---|---|---|---|
| before, small-signal model (model_error_acquisition_linear_pct; CI run of bf1b16b) | 14.15 % (14.15 %) | 18.99 % (18.99 %) | 20.65 % (20.65 %) |
| comparison areas alone (recomputed from the same run) | 4.48 % | 20.47 % | 8.33 % |
| release area alone (recomputed) | 14.93 % | 11.04 % | 20.82 % |
| after, both (model_error_acquisition_pct) | 1.57 % | 12.25 % | 8.60 % |
| phase step, small-signal model (model_error_pct, unchanged) | 4.25 % | 7.98 % | 10.38 % |
| phase step with the comparison areas (recomputed, not used) | 6.17 % | 7.90 % | 13.12 % |

The run folders are under /work/runs/acq. Every run locked with no cycle slip, and the transistor runs and every other figure of the loop bench are those of the tree before the change. The comparison areas carry tt and ff_cold, and the release carries ss_hot, where the comparison areas alone made the figure worse (19.0 to 20.5 % in the first run of the change, /work/runs/acq/loop_ss_hot_area). The phase-step comparison keeps the small-signal model. With the comparison areas it would read 6.2, 7.9 and 13.1 %, still met. At tt and ff_cold the transistor loop's first cycles after a 200 ps step are slower than the small-signal model's, and the areas, which the square law extrapolates below 0.5 ns, speed the model up.

## State of the acquisition comparison

After four recorded attempts the row is met at every corner on the extracted oscillator cell, at 1.57 % at tt, 12.25 % at ss_hot and 8.60 % at ff_cold (attempt 4). The release area comes from the loop bench's short CAL run, which ends before the preset has settled, while in the chip CAL lasts through the band search. The areas are added at each comparison at once, while on the chip they build up over the 10 to 30 ns after the pulse.

## Phase step

The specification's comparison is on the response to a phase step, and the row model_agreement now measures that (doc/blocks/loop.md, Model agreement). The acquisition comparison above stays as the project's row model_agreement_acquisition. It ran on the small-signal model once the loop bench no longer ran the pulse trains, and since attempt 4 it runs the model with the loop bench's area run. The model takes only the small-signal figures of the same run's blocks and is never fitted to a transistor trajectory. Every run below is the loop bench on the extracted oscillator cell with the schematic blocks.

| Run | REF step | Band plates | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| loop1_CORNER, step100_tt | 200 ps (100 ps at tt in step100_tt) | from the operating point | 8.5 % (5.5 % at 100 ps) | 24.8 % | 8.4 % |
| loop2_CORNER | 200 ps | at 0.5 V_MID | 4.4 % | 4.6 % | |
| step100p_CORNER, loop3_ff_cold | 100 ps | at 0.5 V_MID | 7.1 % | 7.0 % | 16.0 % |

The first runs missed at ss_hot because the transistor loop's error after the step settled 17 ps from its error before the step, which the model, linear about its lock, cannot follow. The band capacitors on open switches were being pumped up through their switches all through the run, the ring drifted, and the loop tracked the drift with a phase error that changed with the state of the loop (doc/failures.md). With the plates started at their level the residue is gone and both steps meet the row at tt and ss_hot. At ff_cold the 100 ps step comes nearer the limit, because the loop's own scatter in lock (7 ps peak to peak) is a larger share of the smaller response and the shortest pump pulses deliver less than their share of charge, so the bench keeps 200 ps. The acquisition figures of the same runs are 14.8 and 29.1 % (loop1), 14.3 and 18.3 % (loop2) and 14.1 and 18.3 % (step100p) at tt and ss_hot.

