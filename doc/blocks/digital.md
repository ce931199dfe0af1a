# TSPC flop, PFD and divider

## TSPC flop

tspc_dff is a rising-edge true single-phase clock flop with an active-low asynchronous reset. The input stage (front) follows the complement of D while CLK is low. The precharge stage (middle) is pulled high while CLK is low and evaluates the complement of front while CLK is high. The output stage drives QB, and an inverter gives Q.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V rail and ground |
| CLK | input | clock, rising edge active |
| D | input | data |
| Q, QB | output | true and complement outputs, QB is dynamic while CLK is low |
| RN | input | low forces Q = 0 and QB = 1 |

RN acts in three places. A pfet lifts front and an nfet cuts its pull-down, so middle discharges on the next high clock and stays low after RN is released. The edge that occurs during reset is therefore ignored, and the flop restarts on the first rising edge after release. A pfet on QB and an nfet at the foot of the output stack set QB high within one stage of RN, whatever the clock level, which the PFD needs when the leading input is already low at reset time.

When D is low across a rising edge, QB dips for a moment while middle discharges. The output stack is kept narrower than the middle stack (1.0 µm in a stack of three against 1.5 µm in a stack of two), which keeps the dip above 1.14 V at every corner and crossing and the bump on Q below 40 mV.

## PFD

pfd holds two tspc_dff with D tied to VDD, clocked by REF and FB. Each Q feeds two paths of equal input load. UP is Q through an inverter, a pass gate and a driver, and UPB is Q through three inverters, so the crossings of UPB and UP lie within 12 ps of each other at the three corners and within 20 ps at ss, -40 °C. DN and DNB mirror them.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V rail and ground |
| REF, FB | input | reference and divided clocks, rising edges compared |
| EN | input | high for normal operation, low holds both flops in reset |
| UP, UPB | output | REF leads, and its complement |
| DN, DNB | output | FB leads, and its complement |

The reset gate is an AOI21 of the two flop outputs and the inverse of EN, followed by an inverter and a strong driver on the shared RN net. The nfet stack of the gate is repeated in mirrored order, so REF and FB see the same load and either arrival order gives the same reset delay. The reset is taken from the flop outputs, so the pulse width is the delay of that loop and the output buffers only shift both edges. The width at zero phase offset is 253 ps at tt. Both outputs reach the rail at every corner, so there is no dead zone.

## Divider

The divider counts N = 4P + S CLK cycles per FB cycle, with P = 3 or 4 and S = 0 to 3. The 4/5 prescaler is three tspc_dff in a shift chain, with next state not (second or (third and swallow)). It divides by 5 when swallow is high at the edge that ends state 001, and by 4 otherwise. Every one of its eight states enters the cycle within three clocks for either value of swallow, so no reset is needed.

The first prescaler output, buffered, clocks a two-flop program counter (first, second). Its next state is first = not (second or (first and not N4)) and second = first, so it cycles through 10, 11, 01, 00 when N4 is high (P = 4) and through 10, 01, 00 when N4 is low (P = 3). Its fourth state (11 with P = 3) returns to the cycle within one count. Swallow is N1 and not second, or N0 and second and not first, which is high for exactly S of the P counter states. The counter state changes right after the prescaler's first output rises, and swallow is sampled four CLK cycles later, so the static gates have more than 3 ns at 960 MHz.

FB is the counter's first bit through two inverters, so its rising edge follows one fixed CLK edge in every cycle. N2 and N3 are not decoded, because N4, N1 and N0 alone set every legal N from 14 to 18. Another value on N4..N0 gives some ratio from 12 to 19 but never locks up.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V rail and ground |
| CLK | input | VDD-level clock from the level shifter, 450 to 960 MHz |
| N0 .. N4 | input | divide ratio, binary, N0 the LSB, 14 to 18 |
| FB | output | divided clock, one rising edge every N CLK rising edges |

## Measured figures

All figures are from the schematic with junction areas and estimated wire loads, run from the project's root with `signoff sim signoff/pll.toml BENCH --corner CORNER`. The crossings add `--at temp=...` to the named corner.

### tspc (toggle flop, QB fed back to D)

| Figure | tt | ss_hot | ff_cold | ff_cold at 105 °C | ss_hot at -40 °C |
|---|---|---|---|---|---|
| f_out_mhz at 1.2 GHz clock | 600.02 | 600.02 | 600.02 | 600.02 | 600.02 |
| clk_to_q_ps (worse edge) | 129.9 | 167.1 | 103.1 | 109.4 | 163.4 |
| clk_to_q_rise_ps | 113.0 | 150.2 | 87.6 | 96.5 | 138.0 |
| slow_f_out_mhz at 40 MHz clock | 19.999 | 19.999 | 19.997 | 20.000 | 19.994 |
| slow_qb_high_min_v after 12.4 ns low clock | 1.789 | 1.699 | 1.880 | 1.881 | 1.699 |
| hold_qb_dip_v, D held low | 1.227 | 1.196 | 1.239 | 1.324 | 1.150 |
| hold_q_bump_v, D held low | 0.016 | 0.015 | 0.018 | 0.035 | 0.011 |
| reset_q_max_v while RN low | 0.004 | 0.005 | 0.004 | 0.006 | 0.004 |
| reset_restart_ns (first edge after release at 60.1 ns) | 76.16 | 76.20 | 76.14 | 76.14 | 76.19 |

In a scratch run of the same flop at ss_hot the toggle still divides by exactly 2 at a 2.4 GHz clock.

### pfd (40 MHz, output loads of a W = 2/1 µm inverter)

| Figure | tt | ss_hot | ff_cold | ff_cold at 105 °C | ss_hot at -40 °C |
|---|---|---|---|---|---|
| up_width_plus_ps (REF leads 1 ns) | 1248.9 | 1318.3 | 1201.6 | 1209.6 | 1331.7 |
| dn_width_plus_ps | 243.3 | 310.8 | 196.9 | 204.5 | 325.1 |
| up_width_minus_ps (REF lags 1 ns) | 243.3 | 310.8 | 196.9 | 204.5 | 325.1 |
| dn_width_minus_ps | 1248.9 | 1318.2 | 1201.6 | 1209.6 | 1331.7 |
| reset_ps (overlap at zero offset) | 252.8 | 323.4 | 204.6 | 215.4 | 334.6 |
| path_asymmetry_ps | 0.00 | 0.01 | 0.00 | 0.01 | 0.00 |
| up_skew_rise_ps (UPB fall after UP rise) | 2.7 | 4.2 | 4.9 | 2.8 | 10.7 |
| up_skew_fall_ps (UPB rise after UP fall) | -8.9 | -11.4 | -6.5 | -8.0 | -19.4 |
| en_off (UP and DN below 10 % with EN low) | 1 | 1 | 1 | 1 | 1 |
| idle_up_max_v over the idle period | 1.3e-6 | 3.4e-6 | 2.2e-6 | 1.1e-4 | 1.4e-6 |

The DN and DNB skews equal the UP ones. In scratch runs of the same netlist at zero offset, UP and DN peaked at 1.75 V at ss_hot and 1.95 V at ff_cold, so both reach the rail within the reset pulse.

### divider (CLK through 50 Ω, 100 ps edges, FB loaded with a tspc_dff clock input)

| Figure | tt | ss_hot | ff_cold | ff_cold at 105 °C | ss_hot at -40 °C |
|---|---|---|---|---|---|
| ratio_14 .. ratio_18 at 720 MHz | 14 .. 18 | 14 .. 18 | 14 .. 18 | 14 .. 18 | 14 .. 18 |
| ratio_14_960 .. ratio_18_960 at 960 MHz | 14 .. 18 | 14 .. 18 | 14 .. 18 | 14 .. 18 | 14 .. 18 |
| largest difference between two consecutive FB periods, CLK cycles | below 1e-5 | below 1e-5 | below 2e-14 | below 1e-5 | below 1e-5 |
| current_n18_720_ua | 58.1 | 57.6 | 59.7 | 65.6 | 53.4 |
| power_n18_720_mw | 0.105 | 0.098 | 0.113 | 0.124 | 0.091 |

Each ratio printed as exactly the integer of its N (14 for ratio_14 and so on).

The supply figure excludes the charge of the CLK input, which the level shifter supplies. In a scratch run at ss_hot the divider still gave exactly 15 with a 1.2 GHz clock.

## Design failures met

The first flop had equal 1.2 µm stacks in the middle and output stages, and QB dipped to 0.71 V at ss_hot when D was held low across an edge. The middle stack was widened to 1.5 µm and the output stack narrowed, which raised the dip to 1.13 V.

The first PFD took its reset from the buffered UP and DN through a NAND, two long-channel inverters, a NAND with EN and an inverter. The reset pulse was 875 ps at ss_hot, because the reset pfet on front was of minimum width and QB could only rise after middle had discharged. The reset now comes from the flop outputs through one AOI21 and a driver, and an nfet at the foot of the output stack lets the reset pfet lift QB at once. The pulse fell to 323 ps at ss_hot.

With a single nfet stack in the reset gate, at ss_hot a 1 ns lead gave an UP pulse 7 ps wider than the DN pulse for a 1 ns lag. The stack was repeated in mirrored order, which brought the difference below 0.1 ps.

The first divider bench simulated five dividers at once for 230 ns and had not finished after ten minutes. It now simulates one divider, alters the modulus sources between runs and uses a 20 ps step, and takes about two minutes a corner.

## Open items

The reset pulse at zero offset is 323 ps at ss_hot and 335 ps at ss, -40 °C. With the 5 % pump mismatch this is 16 to 17 ps of static phase error against the 15 ps share in the budget. It is 253 ps at tt and 205 ps at ff_cold.

At ss, -40 °C, UPB rises 19 ps before UP falls. The pass gate of the UP path is slower than the inverter it stands in for when the devices are slow and cold, and its size has not yet been tuned at that crossing.

The figures come from the schematic only. No layout exists yet for these blocks, and the PFD has not yet been run with the pump as its load.
