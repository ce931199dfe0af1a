# Bandwidth over N

The loop's unity-gain frequency follows I_CP K_VCO R2 / N. The band search leaves V_REG near V_MID, so K_VCO grows with the target frequency, and I_CP is 40 µA for every N. The rows dr1_bandwidth_spread_low and dr1_bandwidth_spread_high hold the closed-loop bandwidth at N = 18 within 5 % of that at N = 14, each at its lock point in the band the controller selects. The blocks bench (pll/blocks.py) finds each N's lock point with `model.lock_point`, measures K_VCO there on the transistor rings (the lock V_REG ± 10 mV), and the model's `loop_margins` gives the bandwidth. Every figure on this page is a model figure on block figures measured on transistors (the extracted oscillator cell and the schematic of every other block), except the lines marked as scratch estimates.

The starting point is the blocks bench of the clean-clone CI run on the extracted oscillator cell (`signoff run signoff/pll.toml`, build/signoff/pll/spec/blocks/CORNER), which gave +3.4, -9.7 and -4.8 % at tt, ss_hot and ff_cold. The blocks runs made for this page reproduce every block figure of that run exactly. The scratch estimates come from a short script, not kept in the project, that applies the model's `loop_margins` to the printed figures of the CI run.

## Oscillator gain at the lock points

Within one band K_VCO hardly changes around V_MID. Band 1 at ss_hot gives 1137.3, 1141.7 and 1144.0 MHz/V at 1.070, 1.111 and 1.140 V. K_VCO / f at a lock point is therefore the band's own K_VCO / f at V_MID, scaled by the count c that the band gives at V_MID in the search's 64-cycle window:

    (K_VCO / f)_lock = (K_VCO / f)_band,V_MID × c / 64,    c = 64 f_band(V_MID) / (N f_ref)

The bandwidth ratio of N = 18 to N = 14 thus carries two terms. The band term is the ratio of the two bands' K_VCO / f at V_MID, and the position term is the ratio of their counts.

| K_VCO / f at V_MID (1/V) | band 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.703 | 1.795 | 1.857 | 1.888 | 1.904 | 1.911 | 1.913 | 1.914 |
| ss_hot | 1.804 | 1.882 | 1.966 | 2.002 | 2.023 | 2.026 | 2.026 | 2.025 |
| ff_cold | 1.542 | 1.628 | 1.679 | 1.706 | 1.720 | 1.728 | 1.733 | 1.736 |

The fast bands have the lowest K_VCO / f, and band 0 sits 10 to 11 % below band 3 at every corner. Neighbouring bands lie 1.10 to 1.22 apart at V_MID, while 720 MHz lies 1.286 above 560 MHz, so N = 14 and N = 18 fall at different places inside their bands, and the places change with the corner.

| Lock points (CI run) | tt | ss_hot | ff_cold |
|---|---|---|---|
| N = 14 band, count at V_MID, K_VCO / f | 4, 59.2, 1.765 /V | 1, 69.3, 2.031 /V | 7, 64.6, 1.755 /V |
| N = 18 band, count at V_MID, K_VCO / f | 2, 63.2, 1.834 /V | 0, 64.6, 1.822 /V | 5, 61.4, 1.654 /V |
| band term | 0.975 | 0.959 | 0.995 |
| position term | 1.068 | 0.932 | 0.950 |
| K_VCO / f, N = 18 over N = 14 | 1.039 | 0.897 | 0.942 |
| bandwidth_spread_pct | +3.4 | -9.7 | -4.8 |

At ss_hot both terms point the same way. N = 14 locks 0.041 V below V_MID in band 1, and N = 18 locks near V_MID in band 0, whose K_VCO / f is 4 % lower to begin with.

The tt figure rests on a tie. For N = 14 band 3 counts 68.9 and band 4 counts 59.2, 4.9 and 4.8 counts from 64. The window's counts are integers and the controller keeps the slower band only when it is strictly nearer, so it keeps band 3 unless band 3 counts 69 and band 4 counts 60, while `model.lock_point` and the row take band 4. A blocks run at tt with band 3 kept for N = 14 (`model.select_band` keeping the neighbour only when it is nearer by more than one count, a change that is not kept, build/dr1_tie_tt) locks N = 14 at 1.131 V with 1135.9 MHz/V and gives the figures below.

| Blocks bench at tt | band 4 for N = 14 (CI run) | band 3 for N = 14 (build/dr1_tie_tt) |
|---|---|---|
| bandwidth at N = 14 and N = 18 (MHz) | 1.406, 1.454 | 1.592, 1.454 |
| bandwidth_spread_pct | +3.40 | -8.64 |
| phase margin, worst over N (°) | 60.0 | 60.1 |

The row at tt therefore holds only for the band that the controller is less likely to keep. Since the band choice follows pll_ctrl's count rule (model.search, doc/blocks/model.md), the bench judges the row at the controller's bands, as in the last section.

I_CP, R2 and C2 act on every N alike. A fix must therefore either choose the lock points or give I_CP the information that the search has found.

## Attempts

| Attempt | Change | tt | ss_hot | ff_cold | Kept |
|---|---|---|---|---|---|
| 1 | the fourth search window keeps the band nearer 61 counts, not 64 (logic and model) | +3.4 | +3.7 | -4.8 | no |
| 2 | I_CP set in steps of 1/32 from the kept band and its count (pump, logic and model) | +0.7 | +1.2 | -2.3 to +0.3 | no |
| 3 | C2 from 200 to 175 pF, so the zero moves up toward the unity-gain frequency (loop filter) | +3.2 | -9.4 | -4.6 | no |

Attempt 1's figures come from blocks bench runs, attempt 2's are scratch estimates on the CI run's figures, and attempt 3's come from the blocks bench at ss_hot with scratch estimates at tt and ff_cold. Attempts 1 and 2 need pll_ctrl, and attempt 2 also needs new pump inputs in pll_core, so neither is in the design. Attempt 3 does not meet the row.

### Attempt 1 (band choice)

The search's binary steps are unchanged. The fourth window still counts the next slower band, but it keeps whichever of the two counts lies nearer 61 instead of 64, so a lock point tends to sit above V_MID. The REACH rule (band 0 under 63 counts, band 7 over 65) and the check of the kept band within one band step of 64 are unchanged. A choice count between 59.3 and 63.0 moves ss_hot to bands 2 and 0 and leaves the pairs of tt and ff_cold as they are, so 61 is the middle. It also clears the tie at tt, N = 14, where band 4 now counts 1.8 from 61 and band 3 counts 7.9, so the controller and the model keep band 4 alike.

The runs are the blocks bench of this project (`signoff sim signoff/pll.toml blocks --corner CORNER --out build/dr1_a1_CORNER`) with `model.select_band` comparing the two counts with 61, a change that is not kept. Every block figure equals the CI run's, and only the lock points and the loop figures move.

| Blocks bench, attempt 1 (CI run in brackets) | tt | ss_hot | ff_cold |
|---|---|---|---|
| run | build/dr1_a1_tt | build/dr1_a1_ss_hot | build/dr1_a1_ff_cold |
| bands kept for N = 14 to 18 | 4, 3, 3, 3, 2 (4, 3, 3, 2, 2) | 2, 1, 1, 1, 0 (1, 1, 1, 0, 0) | 7, 7, 6, 6, 5 (7, 6, 6, 5, 5) |
| bandwidth at N = 14 and N = 18 (MHz) | 1.406, 1.454 | 1.293, 1.341 | 1.556, 1.482 |
| bandwidth_spread_pct | +3.39 (+3.40) | +3.73 (-9.66) | -4.76 (-4.77) |
| bandwidth over N = 14 to 18 (MHz) | 1.345 to 1.500 (1.406 to 1.529) | 1.248 to 1.396 (1.318 to 1.485) | 1.421 to 1.556 (1.482 to 1.590) |
| phase margin, worst over N (°) | 59.4 (60.0) | 62.5 (63.1) | 54.8 (55.5) |
| lock time, worst over N (µs) | 4.13 (3.53) | 4.23 (4.10) | 3.88 (3.63) |
| random jitter, model estimate (ps rms) | 7.14 (7.20) | 8.97 (9.22) | 5.38 (5.43) |
| supply jitter (ps p-p) | 28.8 (27.2) | 47.2 (41.7) | 38.2 (37.9) |

Lock times grow because more lock points sit further above V_MID, where the loop closes, and supply jitter grows by 5.5 ps at ss_hot, both inside their stretch limits. The pushing bench takes its lock points from `model.lock_point` and was not run with the changed choice. At ss_hot N = 14 moves to band 2 at 1.176 V, where K_VCO VDD / f is 3.0 against 3.5 in band 1.

The row is met at the three corners, but only because of where the targets fall at these corners. ff_cold keeps its pair of bands and its -4.8 %. A scratch estimate moved every band's frequency and K_VCO by a common factor from 0.85 to 1.20 (K_VCO / f unchanged) with the targets inside bands 0 to 7. With the present search the spread then leaves ±5 % at 14 of 21 such shifts at ss_hot, 14 of 36 at tt and 5 of 15 at ff_cold. With attempt 1 it leaves ±5 % at 15, 13 and 3 of them (worst -8.8 to +5.3 %). Halving the band step (bands interpolated between the measured ones, nearest band kept, K_VCO at V_MID) still leaves 8 of the 21 shifts outside ±5 % at ss_hot, against 14 with the present bands in the same estimate, because the band term of the fast bands remains. Neither the choice of band nor a finer band trim holds the row across process.

### Attempt 2 (pump current from the search result)

The controller knows both terms when the search ends. It sets I_CP = 40 µA × T / 32 with

    T = round(W_band × 64 / c)

where c is the kept band's count in its last window and W_band is 35, 34, 33, 32, 32, 32, 32, 32 for bands 0 to 7. W_band is K_VCO / f at V_MID of band 3 over that of the band, in 32nds, averaged over the three corners, whose own ratios agree within 1.5 %. For counts from 56 to 72 T stays within 28 to 40, which a 4-bit trim of 1.25 µA units on a base of 28 units (35 to 54 µA) covers. pll_ctrl computes T in CLOSE and holds it until the next search. With a count of 64 in band 3 the pump runs at the present 40 µA.

The figures below apply T to both pump currents at each of the CI run's measured lock points (scratch script on that run's blocks figures, with the model's `loop_margins`). The count is an integer in the chip, so it is taken rounded both down and up.

| Model, CI lock points | tt | ss_hot | ff_cold |
|---|---|---|---|
| spread, T unrounded (%) | -0.1 | +1.2 | -0.6 |
| spread, 1/32 steps, count rounded down / up (%) | +0.7 / +0.7 | +1.2 / +1.2 | -2.3 / +0.3 |
| spread, 1/16 steps, count rounded down / up (%) | +3.5 / -2.0 | +0.9 / +1.6 | +0.1 / -4.8 |
| bandwidth over N 14 to 18, 1/32 steps (MHz) | 1.483 to 1.529 | 1.432 to 1.478 | 1.501 to 1.556 |
| phase margin, worst over N, 1/32 steps (°) | 60.7 | 63.8 | 55.7 |
| T over N = 14 to 18, count rounded down | 34, 32, 34, 32, 33 | 31, 34, 36, 33, 35 | 32, 31, 33, 31, 33 |

Steps of 1/16 leave up to 4.8 %, so 1/32 is the step to build. On the shifted bands of attempt 1 the spread stays within -3.0 to +2.7 % at every shift and corner. Lock time (model, committed band tables with the CI run's parameters) is 3.45, 4.08 and 3.20 µs at tt, ss_hot and ff_cold, against 3.52, 4.10 and 3.62 µs without the trim.

The pump with trim units was not drawn or simulated, and neither were its mismatch samples (the 1.25 µA units add to the pump's UP/DN mismatch and so to spe_mismatch) or the noise estimate with the trimmed current.

### Attempt 3 (loop filter)

The model on the CI run's figures was swept over C2 and R2 first. Moving the zero up lowers the bandwidth's sensitivity to K_VCO only slowly, while the phase margin at ff_cold falls fast.

| Filter (model, CI lock points) | tt | ss_hot | ff_cold | phase margin, worst corner (°) |
|---|---|---|---|---|
| 200 pF, 2.0 kΩ (present) | +3.3 | -9.8 | -4.7 | 55.5 |
| 175 pF, 2.0 kΩ | +3.2 | -9.6 | -4.6 | 52.7 |
| 150 pF, 2.0 kΩ | +3.1 | -9.3 | -4.5 | 49.3 |
| 100 pF, 2.0 kΩ | +2.9 | -8.7 | -4.2 | 40.2 |
| 50 pF, 2.0 kΩ | +2.5 | -7.6 | -3.7 | 25.3 |

These use K_VCO from the bands' parabolas, so the present filter reads -9.8 % against the bench's -9.7 %. Seven C2 units (175 pF) is the smallest C2 that keeps the 50° margin with room. The blocks bench ran at ss_hot with that loop_filter cell (`signoff sim signoff/pll.toml blocks --corner ss_hot --out build/dr1_a3_ss_hot`).

| Blocks bench at ss_hot | present filter (CI run) | seven C2 units (build/dr1_a3_ss_hot) |
|---|---|---|
| C2 fitted to the cell (pF) | 223.2 | 195.3 |
| bandwidth at N = 14 and N = 18 (MHz) | 1.485, 1.341 | 1.522, 1.378 |
| bandwidth_spread_pct | -9.66 | -9.45 |
| phase margin, worst over N (°) | 63.1 | 60.8 |
| peaking, worst over N (dB) | 1.89 | 2.11 |
| lock time, worst over N (µs) | 4.10 | 3.70 |
| random jitter, model estimate (ps rms) | 9.22 | 9.22 |
| supply jitter (ps p-p) | 41.7 | 41.9 |

The spread moves by 0.2 points for 2.3° of margin at ss_hot, and the model puts ff_cold at 52.7°. tt and ff_cold were not run with this cell.

The filter cannot reach 5 % before the phase margin row fails, so the cell keeps its eight units.

## State

No attempt is in the design, and the row stays unmet at -9.7 % (ss_hot, CI run). Attempt 1 meets it at the three corners on transistor block figures (+3.4, +3.7 and -4.8 %) but would lose it again with a shift of the bands. Attempt 2 holds it within 3 % at every corner and shift in the model, and it is the change to build, with a 4-bit trim in the pump, T in pll_ctrl and the trim taken into the model's pump current for each N.

## Judged at the controller's bands

model.select_band now returns every band that pll_ctrl can keep from its integer window counts, and bandwidth_spread_pct is the pair of bands at N = 14 and N = 18 whose spread lies farthest from zero. The blocks bench ran on commit cdc81b9 at each corner (`signoff sim signoff/pll.toml blocks --corner CORNER --out build/blocks_CORNER`), with the extracted oscillator cell and the schematic of every other block (model figures).

| Blocks bench, commit cdc81b9 | tt | ss_hot | ff_cold |
|---|---|---|---|
| run | build/blocks_tt | build/blocks_ss_hot | build/blocks_ff_cold |
| bands the search can keep, N = 14 to 18 | 3 or 4, 3, 3, 2, 2 | 1, 1, 1, 0, 0 | 7, 6, 6, 5, 5 |
| bandwidth at N = 14 (MHz) | 1.592 in band 3, 1.407 in band 4 | 1.485 | 1.555 |
| bandwidth at N = 18 (MHz) | 1.454 | 1.343 | 1.480 |
| bandwidth_spread_pct, worst pair | -8.64 (band 3 at N = 14) | -9.61 | -4.76 |
| spread over the pairs | -8.64 to +3.40 | one pair | one pair |

The row misses at tt by 3.64 points at the band that the controller keeps over most FB phases, and at ss_hot by 4.61 points as before. ff_cold meets it with 0.24 points to spare. No attempt above is in the design.

## Attempt 2 built: the pump trim from the search

Attempt 2 is now the design. The pump has a five-bit trim of its reference current (I_CP = 40 µA × T / 32 for T from 16 to 47, doc/blocks/pump.md), pll_ctrl sets T in a TRIM state after the search from the kept band and its count (doc/blocks/digital.md), and the model judges every band at every trim that the search can set, with the pump currents that the blocks bench measures at that trim (doc/blocks/model.md, Pump trim). The rule differs from the scratch estimate above in two ways. The weights are kept in eighths of a step (284, 270, 260, 256, 254, 253, 253, 252 for bands 0 to 7, the mean K_VCO / f ratios of the blocks bench at tt, ss_hot and ff_cold on commit b025104, /work/runs/base_blocks_CORNER), because whole steps of W put up to 1.5 % into the ratio of bands 0 and 1. The range runs from 16 to 47, so that every count the search can close on (48 to 80) is served, where the corners and crossings on their committed band tables ask for 30 to 38.

| Blocks bench (model on transistor block figures) | tt | ss_hot | ff_cold |
|---|---|---|---|
| run | /work/runs/lead/blocks1_tt | /work/runs/lead/blocks1_ss_hot | /work/runs/lead/blocks1_ff_cold |
| trims at N = 14 to 18, usual first | 30 (band 3) or 34 (band 4), 32, 34, 31 or 32, 33 | 31, 33 or 34, 35 or 36, 33, 35 or 36 | 32 or 31, 31 or 30, 33, 31 or 32, 33 |
| DR1 spread, lowest and highest (%) | -0.52, +0.62 | +1.24, +3.99 | -2.34, +0.25 |
| the same without the trim (%) | -8.65, +3.27 | -9.63, -9.63 | -4.77, -4.77 |
| bandwidth over N 14 to 18 (MHz) | 1.483 to 1.527 | 1.432 to 1.498 | 1.506 to 1.558 |
| phase margin, worst (°) | 60.7 | 63.8 | 55.8 |

The DR1 rows are met at the three corners on these runs, and the phase margin and bandwidth rows stay met. At ss_hot the highest spread, +3.99 %, pairs N = 14 in band 1 at T = 31 with N = 18 in band 0 at T = 36, which the fourth window sets when band 0 counts 64 rather than 65 (about a quarter of FB phases). There T = 36 lies 2.5 % above 8 W / c for the band's true count of 64.7, and the weights add 0.9 %, since ss_hot's band 1 weighs 34.04 steps against the mean 33.74.

With the bands shifted by a common factor (`make dr1-shifts`, doc/blocks/model.md), the trim holds the spread within -3.98 to +4.49 % at every shift that keeps the targets inside the bands (36, 23 and 17 shifts at tt, ss_hot and ff_cold), where the untrimmed pump leaves ±5 % at 19, 18 and 7 of them.

## State

The rows are met. In the clean-clone CI run of 746e990 the blocks bench gives -0.52 to +0.62 % at tt, +1.24 to +3.99 % at ss_hot and -2.34 to +0.25 % at ff_cold over every band and trim that the controller can set, the same figures as the runs of a38decd above, and -8.65 to +3.27, -9.63 and -4.77 % for the same lock points at a fixed T = 32. At the four crossings (`signoff sim benches/crossings.toml blocks --corner CROSSING`, commit 549d456, /work/runs/lead/xblocks_CROSSING) the spread is -0.17 to +0.56 % at ss, -40 °C, -0.87 to +1.79 % at ff, 105 °C and 1.71 V (printed before that run stopped in its noise step), -0.99 to +1.60 % at ss, 105 °C with low passives and +0.24 % at ff, -40 °C with high passives, against -5.66 to +11.79, -0.87, -9.10 to +1.58 and +3.42 % at a fixed T = 32.
