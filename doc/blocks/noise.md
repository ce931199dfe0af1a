# Random jitter and supply jitter

Every figure on this page is a model estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is built from simulated sensitivities and simulated device noise, each carried to the output phase through the loop model's T(f). The jitter of a noiseless transient is never quoted as random jitter. pll/noise.py makes the estimate, and the blocks bench calls its `figures()` once for each corner with the lock points of N = 14 to 18 from `model.lock_point`. The spectrum is integrated from 10 kHz to 20 MHz at the output frequency N × 40 MHz, and the worst lock point of the corner is reported.

## Method

### Ring

The ring's impulse sensitivity function (ISF) is measured on each of its three nodes (n1, n2 and n3 inside the oscillator cell, labelled the same on the extracted cell). It comes from one transient of two copies of the ring on the lock point's V_REG and band, each driving its level shifter. One copy gets 36 charge kicks of 5 fC, each a 10 ps triangle, which take n1, n2 and n3 in turn. The kicks are 3 + 1/36 cycles apart, so they walk through the cycle in steps of 1/36, and each node gets 12 kicks 1/12 of a cycle apart. The period is timed first in a short run of the ring alone, because the band table's frequency at that V_REG can differ from the ring alone by a few per cent and the kicks would then bunch at one phase. The phase shift of each kick is the change of the kicked copy's delay behind the unkicked copy at n1, averaged over the rising and falling mid-level crossings in the 1.6 cycles before the next kick. Every kick's place in the cycle is taken from the unkicked copy's rising crossing of n1, so the three ISFs and the frozen points below share one time axis. Both copies share the time steps, so the numerical error of the crossings cancels to about 3 fs against shifts of up to 3 ps. The ISF is kept in rad/C. Normalised values (Γ_rms and Γ_dc) use q_max = C × swing of the node, with C taken from an .ac of the held node at the oscillation frequency.

The device noise comes from .noise runs at 24 points of one cycle. At each point the three ring nodes are held at their transient voltages by sources, and the short-circuit current noise into each node is read through its own holding source (three .noise and three .ac runs for each point, no KLU). Because the other two nodes are held, each reading contains only the devices on that node: the stage that drives it, its band switches and the gates it drives. Each device's flicker part is taken from ngspice's 1/f component and its white part at the oscillation frequency. The free-running phase density follows Hajimiri's expression with the cyclostationary noise kept device by device and node by node:

S_φ(f) = Σ_nodes Σ_devices of the node [ mean(Γ_node² S_white) + (mean(Γ_node √S_flicker(f)))² ] / (2πf)²

with the means taken over the cycle. The flicker term uses the product of the ISF and each device's own conduction, which has a large mean even where Γ_dc is small, because each device only conducts on one edge.

### Regulator, V_REF and filter

One .noise run for each lock point holds the bias (EN high, FAST low), the pump with both switches off, the regulator with CAL low, the loop filter and the 1 pF V_REG wire load of pll_core. The ring is a noiseless current source with its measured current at the lock point and an incremental conductance I (1/V_REG + K_VCO / f). A servo through 1 MH sets V_CP so that V_REG sits at the lock point at DC, and is open from 1 kHz up. The output is V_REG, so this is the loop opened at the pump, and the per-device contributions are summed by instance: the op-amp (xregulator.xamp), the rest of the regulator (pass device, R_C, preset network), the bias (V_REF) and the filter (R1 and R2). The V_REF to V_REG gain of this bench is 0.993 at 100 kHz, as expected of a unity-gain follower.

### Pump and IREF

A second .noise run holds V_CP at the bias block's V_REF with UP and DN both on, and reads the current noise into V_CP. In lock both sources are on only for the PFD reset, so each device's white part is weighted by the duty d = reset width × f_ref and its flicker part by d², which is what reaches baseband. The bias devices in this run are the IREF noise.

### PFD, divider, level shifter and driver

These stages add the timing noise of their edges, which is white from edge to edge. One transient at the lock point of the highest N holds the oscillator cell at that band and V_REG, the divider at that N, the pad driver into 1 pF, and the PFD between FB and a 40 MHz REF with 100 ps edges through 50 Ω, with the pump and the bias behind the PFD and V_CP held at V_REF. CLK, FB, CLK_OUT, UP, UPB, DN and DNB carry the wire estimates of pll_core. The supplies ramp from zero in 1 ns, because the divider's flops leave the operating point unsolvable, and the transient runs for 2.6 reference periods at 200 steps a CLK cycle. The divider must divide by N within 2 %, or the step fails.

| Stage | Nodes of the path, from its trigger | Edges |
|---|---|---|
| level shifter | xvco.n3, xvco.rout, xvco.y, CLK | rising and falling CLK |
| pad driver | CLK, d1, d2, d3, CLK_OUT | rising and falling CLK_OUT |
| divider | CLK, prescale_first_b, prescale_first, count_clock_b, count_clock, count_first_b, count_first, feedback_b, FB | rising FB |
| PFD | REF, up_qb, up_q, up_inverted, up_matched, UP | rising UP |
| PFD | FB, dn_qb, dn_q, dn_inverted, dn_matched, DN | rising DN |

Each path is walked back from the last crossing of its last node at least 1 ns before the end of the run, taking for every node its latest mid-level crossing before that of the node it drives. A node that leads the next one by more than 1 ns fails the step. The trigger is not counted, because it belongs to the stage before. The coupling node xvco.x is not a path node, so the noise of its 250 kΩ bias resistor is not included.

Every node of a path is frozen at three instants, evenly spaced from the start of its window to its crossing. The window starts at the crossing of the node before it, or half the node's own ramp (swing over slope) before its crossing if that is earlier. At each instant every signal node of the deck is held at its transient voltage, and the white current noise into the path node is read through its holding source at 1 GHz, with each device's 1/f part removed. An .ac of the held node at the crossing gives its capacitance C. The node's timing variance is the charge noise collected in its window over its charging current:

σ² = ∫ S_i(t)/2 dt / (C dV/dt)²

with S_i one-sided and dV/dt the slope of the transient at the crossing. A stage's variance is the sum over its nodes. In the frozen runs the bias block is left out and its outputs (V_REF, IREF, IBUF) are held at their transient voltages, because its start-up circuit made every operating point of the deck need gmin stepping and the runs about seven times slower.

An edge variance σ² repeated at a rate f_e gives a one-sided phase density (2π f_out)² × 2σ²/f_e at the output. The PFD and divider act once a reference period. The driver acts on both edges at f_out, and the mean of their variances is used. The level shifter acts the same way, but its output CLK also clocks the divider, so its rising edge is taken again as an edge inside the loop. The two parts are added as if uncorrelated, which overstates the level shifter inside the loop bandwidth by about 2/N.

### Loop shaping

Each source reaches the output phase through its own transfer, with T(f) from `model.open_loop_gain` at the lock point:

| Source | Transfer to output phase |
|---|---|
| ring (free-running phase) | 1 / (1 + T) |
| V_REG noise with the loop opened at the pump (op-amp, regulator, V_REF, filter) | (K_VCO / jf) / (1 + T) |
| current into V_CP (pump, IREF) | (2π N / I_CP) × T / (1 + T) |
| edge variance of the PFD and divider (s²) | (2π f_out)² × 2 / f_ref × \|T / (1 + T)\|² |
| edge variance of the driver, mean of both edges (s²) | (2π f_out)² / f_out |
| edge variance of the level shifter (s²) | as the driver, plus its rising edge as the divider |

The densities are integrated exactly for a power law between the points of the sweep (20 points a decade). L(f) is half the one-sided phase density.

### Supply ripple

The stretch figure takes a 20 mV sinusoidal VDD ripple (amplitude) from 100 kHz to 10 MHz and reports the worst peak-to-peak output jitter over frequency and lock points (supply_jitter_pp_ps). The same estimate at 1 MHz is printed as supply_jitter_1mhz_pp_ps, with each lock point's figure and, at the worst lock point, each path alone (supply_jitter_1mhz_PATH_pp_ps). The paths add as phasors, so the shares do not sum to the total.

| Path | Measurement | Transfer to the pad's phase |
|---|---|---|
| regulator: the ring through V_REG | V_REG/VDD from an .ac in the same run as the regulator's .noise, with the bias (V_REF through its filter), the pump (off) and the op-amp on VDD | K_VCO / (j f) × V_REG/VDD, times 1/(1 + T) |
| shifter | the level shifter's delay per volt, from the ring's edge to CLK | -2π f_out × delay, times 1/(1 + T) |
| divider | the delay from CLK to FB per volt | 2π f_out × delay, times T/(1 + T) |
| pfd | the FB-to-DN delay less the REF-to-UP delay, per volt | as the divider |
| pump | the move per volt of the static error (I_up - I_dn) w / I_dn, as a delay of FB | as the divider |
| driver | the pad driver's delay per volt | -2π f_out × delay, outside the loop |

Every delay is quasi-static, from two copies of the stage at VDD - 1 % and VDD + 1 % in one deck. The level shifter and driver are measured behind two rings on the lock point's V_REG, each level shifter loaded by its driver into 1 pF and by two toggling flops for the prescaler clock (`path_sensitivity`). The divider and PFD are measured at the highest N with CLK from a source that swings to each copy's own VDD and REF from a source at the nominal VDD, as in the loop deck, with the pump and bias behind the PFD and V_CP held at V_REF (`feedback_sensitivity`). A run of the divider alone finds its first FB edge, and the second run puts REF's edges on it, so that UP and DN carry only the reset width as in lock, and one comparison a period later is measured. A delay common to the PFD's two paths does not move the comparison and cancels. The pump's currents come from an operating point of bias and pump on the two supplies with UP alone and DN alone on (`pump_sensitivity`). Both currents follow (VDD - V_SG)/R_SET together, so their shift per volt cancels in the comparison, and only their difference over the reset width moves the loop's static error.

A delay of FB is corrected by the loop, which moves the ring the other way, so inside the loop bandwidth it reaches the pad in full and above it not at all. The level shifter's delay acts on CLK, which feeds both the divider and the driver, so the loop removes it inside the bandwidth. The driver follows CLK outside the loop.

## Results

All figures are model estimates at the worst lock point of each corner, from the blocks bench run on the extracted oscillator cell (runs in the table under "Runs"). The ring's impulse sensitivity and .noise, and the level shifter's edges, come from the extracted cell. The other stages are schematics with their wire estimates.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| random_jitter_ps | 7.19 | 9.20 | 5.42 | 15 at the worst corner |
| worst N | 17 | 14 | 15 | |
| phase_noise_dbc_1mhz | -96.4 | -96.3 | -99.4 | |
| jitter_opamp_ps | 6.27 | 8.01 | 4.68 | 6 with V_REF (plan) |
| jitter_vref_ps | 0.46 | 0.50 | 0.41 | |
| jitter_ring_ps | 2.29 | 3.05 | 1.80 | 8 (plan) |
| jitter_ring_n1_ps, jitter_ring_n2_ps, jitter_ring_n3_ps | 1.32, 1.32, 1.32 | 1.76, 1.76, 1.77 | 1.04, 1.04, 1.04 | |
| jitter_filter_ps | 2.34 | 2.94 | 1.81 | 5 with the pump (plan) |
| jitter_pump_ps | 1.13 | 1.45 | 0.86 | |
| jitter_regulator_ps, jitter_iref_ps | 0.16, 0.11 | 0.32, 0.17 | 0.07, 0.08 | |
| jitter_pfd_ps | 0.124 | 0.184 | 0.117 | 4 with the divider and buffers (plan) |
| jitter_divider_ps | 0.082 | 0.114 | 0.097 | |
| jitter_shifter_ps | 0.052 | 0.082 | 0.045 | |
| jitter_driver_ps | 0.014 | 0.021 | 0.016 | |
| supply_jitter_pp_ps, regulator, shifter and driver alone | 27.2 | 41.7 | 37.9 | 60 (stretch) |

The random jitter meets 15 ps at every corner. The op-amp with V_REF is the largest source (6.3, 8.0 and 4.7 ps together), over the plan's 6 ps share at tt and ss_hot (signoff/pending, opamp_noise_share). The ring gives 2.3, 3.1 and 1.8 ps, against 8 ps in the plan, and its three nodes contribute equally to within 1 %. The PFD, divider, level shifter and driver together give 0.16, 0.23 and 0.16 ps (root sum of squares), far inside their 4 ps share. The PFD's floor lies near -132 dBc/Hz inside the loop bandwidth at tt, at least 23 dB below the total from 10 kHz to 1 MHz, so these stages move the random jitter by less than 0.01 ps. The supply-jitter row of this table is from the estimate before the divider, PFD and pump paths were added. With them, the blocks bench gives 48.75, 57.69 and 57.79 ps at tt, ss_hot and ff_cold against 60 ps (code of commit 905bad0, build/blocks_CORNER, doc/blocks/model.md).

The edge jitter of each stage at the lock point of the highest N is listed below (rms of one edge).

| Edge (fs rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| level shifter, rising / falling CLK | 128 / 197 | 211 / 245 | 92 / 217 |
| pad driver, rising / falling CLK_OUT | 72 / 91 | 110 / 110 | 54 / 112 |
| divider, CLK to FB | 240 | 342 | 271 |
| PFD, REF to UP and FB to DN together | 363 | 555 | 328 |

With the ISF of n1 taken for all three nodes and without the digital stages, the earlier code gave 2.35, 3.13 and 1.84 ps from the ring and 7.20, 9.22 and 5.43 ps in total on the same lock points (runs build/jit_base/CORNER). The per-node estimate of the ring is 2 to 3 % lower.

doc/plots/phase_noise_CORNER.png shows the output phase noise of each source at the worst lock point of each corner, with the integration range shaded. It is drawn from the curves that `figures()` writes to phase_noise_CORNER.csv in the run folder:

    python3 -m pll.noise plot build/jit_tt/spec/blocks/tt/phase_noise_tt.csv doc/plots/phase_noise_tt.png

The clean-clone CI run of commit c64558d (`signoff run signoff/pll.toml`, blocks bench) printed a random jitter of 7.186, 9.201 and 5.416 ps at tt, ss_hot and ff_cold, the figures above to their rounding.

## Runs

| Corner | Run | Wall time of the bench | CPU of the noise step (s) | CPU of the earlier noise code (s) |
|---|---|---|---|---|
| tt | `signoff sim signoff/pll.toml blocks --corner tt --out build/jit_tt` | 14 min 18 s | 339 | 168 |
| ss_hot | `signoff sim signoff/pll.toml blocks --corner ss_hot --out build/jit_ss_hot` | 13 min 25 s | 360 | 181 |
| ff_cold | `signoff sim signoff/pll.toml blocks --corner ff_cold --out build/jit_ff_cold` | 14 min 34 s | 286 | 221 |

The benches were run two at a time on a loaded machine, each with its own two ngspice workers in the noise step, and the CPU of the noise step is the bench's cpu_noise_s. The last column is the noise code before the per-node ISF and the digital stages, run by a scratch driver that calls its `figures()` with the same run's header, cells, block figures and lock points (runs build/jit_base/CORNER, ngspice CPU only). The change adds 65 to 180 s of CPU to each corner's blocks bench. The noise step took 289, 285 and 152 s of wall time at tt, ss_hot and ff_cold, against 116, 124 and 121 s for the earlier code run alone. CPU read this way varies with the load on the machine, so the spread between corners is not all the code's. The edges take about 50 s for their transient and 35 s for their frozen points at tt, and the rest of the increase is the longer ISF transient and the three .noise runs per frozen point.

## What the estimate leaves out

- The PFD, divider, level shifter and driver give a white floor only. Their flicker noise, which would modulate the edge delays slowly, is not included.
- The edges are measured at the lock point of the highest N and used at every lock point of the corner, with that lock point's N, f_out and T(f). A scratch run of `edge_noise` at tt on N = 14 (band 4, 1.211 V) gave every stage's edge within 3 % of N = 18 (band 2, 1.176 V), runs build/jit_dev/edges14 and build/jit_dev/edges.
- The noise of the PFD's reset path is common to UP and DN and is not included. The REF path starts at the REF pin, so the reference clock's own noise is outside the IP and not included either.
- The ring's own supply-current noise acting through the regulator's output impedance is not included.
- The pump's noise uses the reset width alone as its on-time, not the static phase error.
- The supply-jitter figure uses quasi-static delay sensitivities. Above about 10 MHz the level shifter's 16 ns bias network no longer follows VDD, so the figure is less exact at the top of the sweep.
- The supply-jitter figure leaves out the pump current's modulation of the loop gain, which acts only on a phase error, the reset width's move with VDD, which acts only through the pump's current mismatch, and any coupling other than through the nets that the decks hold (substrate, the REF input's own buffer outside the IP).

## Tests

tests/test_noise.py checks the ISF extraction on a synthetic record with a known sinusoidal ISF of either sign, the integration of a flat -100 dBc/Hz (14.377 ps at 700 MHz) and of a 1/f² density, that the ISF deck's kicks take n1, n2 and n3 in turn, the folding of white and flicker noise through the ISF and the sum over nodes with their own ISFs and devices, the loop shaping of a VCO, a V_REG and a pump source above and below the bandwidth, the choice of the worst lock point in both orders, thermal noise of two resistors from a real ngspice .noise run (tests/cases/noise_divider.sp), and that a missing, truncated or garbled simulator output fails.

For the digital stages it checks the crossing, slope and window of an inverting ramp pair on both edges, that an edge missing from the window or more than 1 ns behind its trigger fails, that 1e-23 A²/Hz for 50 ps into 10 fF at 36 V/ns gives 43.92 fs on a rising or a falling edge, the transfers of the PFD, divider, driver and level shifter above and below the bandwidth (a driver edge of 1 ps rms gives √(20 MHz / 720 MHz) ps), the current noise 4kT/R and the capacitance of a held node from a real ngspice run (tests/cases/noise_held.sp), and that a garbled or missing noise or ac plot fails.
