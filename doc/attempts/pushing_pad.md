# Supply pushing at the pad

The clock at the pad carries the ring's own pushing and the delay modulation of the two stages that run from raw VDD behind it, the level shifter inside the drawn oscillator cell and the driver into the 1 pF pad. The project's row pushing_pad holds the pad's frequency to 0.05 % per 1 % of VDD ripple at 100 kHz, 1 MHz and 5 MHz at every corner, measured on the pad's rising edges at a fixed VDD/2 by the pushing bench (doc/blocks/pushing.md). Only the driver (spice/driver.spice) was changed here. Every figure is from the extracted oscillator cell with every other block on the schematic, and with the whole divider in the bench.

## Starting point

With the whole divider in place, ss_hot at 5 MHz gave 0.0517 %/% at N = 14 and 0.0513 %/% at N = 18 (build/push_ss_hot_5e6). A delay that moves by an amplitude Δτ at the ripple frequency f adds 2π f Δτ to the frequency deviation, so a delay modulation is given below as the pushing it would add alone, 2π f Δτ divided by the 1 % ripple. The N = 14 deck of that run, rerun with CLK saved (build/drv/diag_base), splits the pad's figure as follows.

| Part | Mean delay (ps) | Pushing alone (%/%) | Phase against VDD (°) |
|---|---|---|---|
| ring (rising edges) | | 0.0175 | 85 |
| level shifter, ring to CLK (rising edges) | 305 | 0.0169 | 73 |
| driver, CLK to the pad (rising edges) | 365 | 0.0177 | 90 |

The three parts lead VDD by 70 to 90°, so they add almost in full. A higher VDD shortens both delays, and the shorter delay appears as a higher frequency while VDD rises.

A scratch deck of the driver alone at ss_hot (build/drv/st_base, the driver fed by a copy of the level shifter's output inverter on the rippled VDD, CLK loaded as in the chip) gives the delay modulation of each stage, each taken between crossings of the fixed VDD/2. The stages whose output rises carry nearly all of it (0.0084 %/% at d2 and 0.0083 %/% at the pad), and those whose output falls carry 0.0011 %/% or less. A pull-up drives its node towards the rippled VDD, so a higher VDD gives both more current and an earlier crossing. A pull-down starts its edge from the higher level, which cancels most of its extra current.

## Attempts

Each attempt was judged at ss_hot and 5 MHz (`signoff sim signoff/pll.toml pushing --corner ss_hot --at ripple_hz=5e6`), the worst point of the row, and its driver rows come from `signoff sim signoff/pll.toml driver --corner tt,ss_hot,ff_cold`. The plan's driver targets are a rise and a fall time (10 to 90 %) under 150 ps at ss_hot and 3.5 mW at tt. The duty cycle and the pushing of the pad's falling edges were read from the same runs. Attempts 1 and 3 were run at 5 MHz only, and the kept attempt 2 at 100 kHz and 1 MHz as well, where it gives 0.0047 and 0.0132 %/% at ss_hot (build/push_final).

| Attempt | Change | pushing_pad at ss_hot, 5 MHz, N = 14 and 18 (%/%) | Falling edges at the pad, N = 14 and 18 (%/%) | Duty at the pad (%) | tr, tf at ss_hot (ps) | Power at tt (mW) | Kept | Runs |
|---|---|---|---|---|---|---|---|---|
| starting point | four standard-threshold stages with a taper of 3.5 (NMOS 1, 3.5, 12, 44 µm, PMOS 2.5, 9, 32, 120 µm) | 0.0517, 0.0513 | 0.0487, 0.0483 | 48.0, 47.8 | 131.2, 121.6 | 3.40 | | build/push_ss_hot_5e6, build/driver_a0 |
| 1 | three stages with a taper of 4.2 (NMOS 2.5, 10, 44 µm, PMOS 6.5, 28, 120 µm), so the pad's rising edge follows the level shifter's falling edge | 0.0511, 0.0511 | 0.0433, 0.0439 | 52.3, 52.5 | 134.7, 124.0 | 3.32 | no | build/pad_a1_ss_hot_5e6, build/driver_a1 |
| 2 | four stages, all NMOS lvt, first stage twice as wide and a taper of 2.8 (NMOS 2, 5.5, 16, 44 µm, PMOS 5, 15, 38, 108 µm) | 0.0479, 0.0455 | 0.0466, 0.0442 | 49.0, 49.2 | 138.0, 109.8 | 3.45 | yes | build/pad_a2_ss_hot_5e6, build/driver_a2 |
| 3 | four stages skewed towards the pad's rising edge, all NMOS lvt (NMOS 2, 3, 24, 44 µm, PMOS 2.5, 18, 24, 120 µm) | 0.0424, 0.0444 | 0.0519, 0.0510 | 59.4, 62.5 | 123.4, 119.9 | 3.47 | no | build/pad_a3_ss_hot_5e6, build/driver_a3 |

Attempt 1 left the delay modulation from ring to pad at 0.035 %/% (0.034 before), because the level shifter's falling edge is modulated as much as its rising one (0.0153 against 0.0169 %/%) and the chain still holds two rising stages on the path of the pad's rising edge. Only the phase moved, from 82 to 97°, which gained 0.0006 %/%. The scratch deck had predicted far more (0.0114 %/% from its source to the pad for the same chain with a second stage of 10.5 and 28.5 µm, against 0.0240 for the starting point, build/drv/v5_three_big_ss and base_ss). Its copy of the level shifter's output stage takes its input from a fixed supply, and its falling edge did not carry the modulation that the level shifter's falling edge carries in the chip.

Attempt 2 shortens the chain's delay at ss_hot from 352 to 272 ps in the scratch deck (build/drv/st_base and st_a2b), where the sum of its stages' delay modulation falls from 0.0177 to 0.0127 %/%. The lvt NMOS devices speed up the falling stages, which steepens the input edge of each rising stage, and the wider first stage lets the taper fall to 2.8. The last PMOS is 10 % narrower than before to keep the power at tt under 3.5 mW, and the rise time at ss_hot grows from 131 to 138 ps. Both edges of the pad meet the row, and the duty stays near 49 %.

Attempt 3 meets the row on the rising edges with the most margin, but only because it moves the delay from the rising path to the falling one. The falling edges then miss the same limit (0.0519 %/%) and the duty at ss_hot rises to 59 to 63 %. The duty of the forwarded clock matters to the link, and a duty-cycle monitor is to be placed on it, so attempt 3 was not kept.

## Result

Attempt 2 is in spice/driver.spice. The pushing bench at all three corners and ripple frequencies (build/push_final, one run of `signoff sim signoff/pll.toml pushing --corner tt,ss_hot,ff_cold -j 2`) gives the pad figures below, the worst of N = 14 and 18.

| Corner | 100 kHz (%/%) | 1 MHz (%/%) | 5 MHz (%/%) |
|---|---|---|---|
| tt | 0.0068 | 0.0091 | 0.0348 |
| ss_hot | 0.0047 | 0.0132 | 0.0479 |
| ff_cold | 0.0125 | 0.0120 | 0.0242 |

The row is met at every point, with 4 % of margin at ss_hot and 5 MHz. The ring's own figure stays within 0.0179 %/% (doc/blocks/pushing.md).

The driver bench at the three corners (build/driver_final) gives the figures below.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| tr_ps (10 to 90 %) | 117.6 | 138.0 | 99.2 | under 150 at ss_hot |
| tf_ps (90 to 10 %) | 82.4 | 109.8 | 64.5 | under 150 at ss_hot |
| power_mw | 3.45 | 3.14 | 3.78 | 3.5 at tt |

The driver takes 0.05 mW more at tt than before (3.40 mW), which stays inside its share of the power budget.
