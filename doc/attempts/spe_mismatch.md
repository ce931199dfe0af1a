# Static phase error from pump and PFD mismatch

The project's row spe_mismatch holds the static phase error that the pump's net charge per reference cycle gives in lock, with the PFD's own reset pulses, to 15 ps in each of the 10 fixed-seed mismatch samples at tt (the budget's share for pump mismatch). The figure comes from the pump bench (pll/pumpbench.py, doc/blocks/pump.md), which runs bias, the PFD, the pump, the regulator and the filter at the 560 MHz lock point with the ring loaded as in pll_core. Every figure here is from the schematic.

## Attempts

The first three rows are at tt without mismatch. Their runs sit in a copy of the project tree under build/pumpfix/, which is not kept. Attempts 4 and 5 are described below the table.

| Attempt | Change | Result | Cause |
|---|---|---|---|
| starting point | pump units 8/1 (NMOS) and 20/1 (PMOS), NMOS switches 2/0.15 lvt, dump buffer on V_REF | 10 samples (signoff sim -j 2 signoff/pll.toml pump --samples 10): mismatch up to 5.05 %, static error 15.2 to 26.2 ps in 7 of 10 samples; 7.7 ps without mismatch, of which 7.9 ps is timing | the source current passes two mirror stages and the sink one, at 0.12 to 0.15 V of overdrive, and the UP and DN pulses differ in width and injected charge |
| 1 | mirror units four times the gate area at the same W/L, NMOS switches 6/0.35 like the PMOS ones, dump buffer on V_CP | -14.8 ps, timing -15.6 ps, UP and DN widths 11.3 ps apart (6.5 ps before) | the NMOS switch's channel charge and its load on the PFD's UP output outweigh the PMOS pair |
| 2 | as attempt 1 with the PFD's output drivers twice as wide, then with NMOS switches 3/0.25 | timing -20.9 ps, then -6.8 ps | faster edges move the injected-charge balance toward the sink |
| 3 | original PFD, NMOS switches 3.6/0.25 lvt, larger mirror units and the dump buffer of attempt 1 | 1.68, 1.64 and 0.10 ps at tt, ss_hot and ff_cold; 10 samples: mismatch at most 2.77 %, static error 16.87 ps in sample 4 and 15.88 ps in sample 1, the other eight within 15 ps | the remaining error is mostly the PFD's UP/DN width difference under mismatch (27.2 ps in sample 4) |
| 4 | the PFD's flops in a cell of their own (pfd_dff) with the output stage and its reset pfet at twice the tspc_dff width, and the first two stages of every PFD output path at twice the width | 10 samples: 18.87 ps in sample 6 and 17.07 ps in sample 10 against 17.63 and 15.12 ps, mismatch at most 2.69 % (sample 8) as before; the PFD's own part fell from 9.7 to 3.7 ps RMS over the samples | samples 6 and 10 are set by the offset of the dump buffer's input stage (10.1 and -15.0 ps), which the PFD cannot reach; not kept |
| 5 | the PFD of attempt 4 with a dump buffer of lower offset: input pair 16/1 in place of 8/1, load mirror 14/1 in place of 4/0.5, 0.66 pF of compensation with 6.4 kΩ (pump at the trim of the lock point, T = 30, new draws) | 10 samples: at most 12.36 ps (sample 7) against 19.54 ps (sample 2) and three samples above 15 ps, mismatch at most 2.51 % (sample 2); the PFD's part fell from 9.74 to 3.74 ps RMS and the buffer input stage's part from 3.32 to 1.63 ps | met; the op-amp's offset now sets the two worst samples; a first buffer with a 48/1 pair met the row too but raised V_REF's supply ripple past dr3_vref_ripple; kept |

A scratch deck of the PFD alone, loaded by the pump's switch gates, over 20 seeds gave a width-difference sigma of 12.8 ps with today's PFD and 10.2 to 10.9 ps with output paths 1.5 to 3 times wider, which also widen the pulses by 9 to 40 ps. Most of the spread therefore comes from the tspc_dff flops and the load that the PFD puts on Q, which is the next place to work.

## Attempt 4: the PFD's flops and first stages

A linear sensitivity run of the PFD in a scratch deck gave the split of its timing spread. The deck drove the nominal pump with the PFD, held V_CP at V_REF with a source, and moved the threshold of one PFD transistor at a time by its own mismatch sigma, taken from the kit's formulas. The net charge per cycle then gave a spread of 0.31 fC, or 7.8 ps at 40 µA, as the root sum of squares. About 85 % of its variance came from the short-channel NMOS of small width, whose mismatch sigma in this kit grows well beyond the area law at L = 0.15 µm (55 mV at 0.42/0.15, 27 mV at 0.75/0.15). The largest single terms were the nfet of the first complement inverter (upb_first, 3.7 ps), the nfet of the first DN inverter (2.9 ps), each flop's Q pull-down (2.6 ps) and each flop's clock nfet in the output stack (1.9 ps). The reset gate and its driver, which both outputs share, gave almost nothing.

The candidate therefore doubled the width of every device on the timed edges, apart from the output drivers, whose edge rates set the pump's charge balance (attempt 2). The flops moved into a cell of their own, so that the divider keeps tspc_dff:

| Device | First design (W, µm) | Candidate (W, µm) |
|---|---|---|
| flop output stack XN5, XN6, XN8 | 1 | 2 |
| flop reset pfet on QB XP6 | 1.5 | 3 |
| flop output inverter XP7 / XN7 | 1.5 / 0.75 | 3 / 1.5 |
| first UP and DN inverter XP1 / XN1, XP7 / XN7 | 1.5 / 0.75 | 3 / 1.5 |
| first UPB and DNB inverter XP4 / XN4, XP10 / XN10 | 0.84 / 0.42 | 2 / 1 |
| second UPB and DNB inverter XP5 / XN5, XP11 / XN11 | 2 / 1 | 3 / 1.5 |

Every length stayed at 0.15 µm. The same scratch run gave 0.12 fC (3.1 ps) for the candidate. The PFD kept its 68 transistors in the same order, so each sample drew the same numbers for every other block and the same normalised draws for the PFD's own devices (checked on the expanded netlists of sample 6). The samples therefore compare one by one.

In the pump bench the candidate gave the following, with the part of each sample that the mismatch of the PFD and of the dump buffer's input stage set. Each part is the sample's error less that of a rerun of the same sample with those devices' threshold shifts set to zero. The input stage is the buffer's input pair XMN17, XMN18 and its load mirror XMP12, XMP13.

| Sample | error before (ps) | timing part before | error after | timing part after | mismatch before / after (%) | PFD part before | PFD part after | input-stage part |
|---|---|---|---|---|---|---|---|---|
| 1 | 14.66 | 17.85 | 4.05 | 7.11 | -1.20 / -1.22 | 16.28 | 4.48 | 2.54 |
| 2 | -10.95 | -7.97 | -1.45 | 1.39 | -1.19 / -1.16 | -13.76 | -5.52 | 10.78 |
| 3 | 4.32 | 3.70 | 5.13 | 4.70 | 0.25 / 0.18 | -0.15 | -0.07 | -2.34 |
| 4 | -14.89 | -12.04 | -4.05 | -1.19 | -1.13 / -1.16 | -16.32 | -6.64 | 2.72 |
| 5 | 6.76 | 9.20 | 9.31 | 11.65 | -0.96 / -0.96 | -2.13 | -0.56 | 5.18 |
| 6 | 17.63 | 14.39 | 18.87 | 15.72 | 1.23 / 1.24 | 1.18 | 1.75 | 10.09 |
| 7 | -1.41 | -0.58 | -0.94 | -0.17 | -0.34 / -0.32 | 1.58 | 0.98 | 0.50 |
| 8 | 9.01 | 2.21 | 11.63 | 5.02 | 2.69 / 2.69 | -1.49 | 0.96 | 0.55 |
| 9 | 7.10 | 7.63 | -0.28 | 0.50 | -0.21 / -0.32 | 14.39 | 6.28 | 0.09 |
| 10 | -15.12 | -18.02 | -17.07 | -19.92 | 1.12 / 1.14 | 3.42 | 1.07 | -15.03 |

The PFD's part fell from 9.7 to 3.7 ps RMS over the ten samples, and the RMS of the error from 11.4 to 9.6 ps. Samples 1, 2, 4 and 9, where the PFD had set most of the error, fell to within 4.1 ps. Samples 6 and 10 rose instead. Their error comes from the dump buffer's input stage, whose offset puts the dump node away from V_CP (10.1 and -15.0 ps), and the PFD's small part there had partly cancelled it. Even with no PFD mismatch at all those two samples give 16.45 and -18.54 ps, and a fixed PFD offset cannot move errors of both signs inside 15 ps, so no change to the PFD alone meets the row on these samples. With the input stage's mismatch removed, the first design gives 21.73 ps in sample 2 and 17.61 ps in sample 4, while the candidate gives at most 13.10 ps (sample 2) in all ten. On these samples the row therefore needs both a dump buffer of lower offset and a PFD of lower spread.

The worst sample rose from 17.63 to 18.87 ps, so the candidate was not kept and spice/ is as before. Without mismatch it moved the pump bench's error from 1.76, 6.33 and 1.10 ps at tt, ss_hot and ff_cold to 2.73, 3.30 and 3.89 ps. It shortened the reset pulse in the pfd bench from 252.8, 323.4 and 204.6 ps to 245.4, 317.4 and 194.4 ps, and in the pump bench from 256.6/248.4, 329.1/318.0 and 208.2/201.5 ps (UP/DN) to 248.8/241.4, 322.7/312.9 and 197.4/191.1 ps. UP and DN still reached the rail in the in-phase pulses of the pump bench (peaks of 1.86, 1.76 and 1.95 V at tt, ss_hot and ff_cold), and in the pfd bench the complement skews stayed within 9 ps and EN low held both outputs low at the three corners. The tspc, divider, blocks and powerdown benches were not run on the candidate.

The runs were made from the project's root on the schematic with the extracted oscillator (pump bench) or on the schematic alone (pfd bench). The first design's run reproduced 17.63 and 15.12 ps in samples 6 and 10, as in the clean-clone CI run of 6dd5dfa. The run folders are not kept.

| Run | Command |
|---|---|
| 10 samples, first design and candidate | `signoff sim -j 2 signoff/pll.toml pump --corner tt --samples 10` |
| corners without mismatch | `signoff sim -j 2 signoff/pll.toml pump --corner tt,ss_hot,ff_cold --samples 0` |
| reset width | `signoff sim -j 2 signoff/pll.toml pfd --corner tt,ss_hot,ff_cold` |
| parts of each sample | the sample's own deck rerun in ngspice with `alter @m.DEVICE[delvto]=0` for the named devices after the deck's `reset` (the unchanged rerun reproduced each sample) |
| PFD sensitivity | scratch deck of the PFD and the pump with a threshold shift on one PFD device at a time, 68 runs for each design |

## Attempt 5: the PFD of attempt 4 with a dump buffer of lower offset

The pump trim added seventeen devices, so every sample is a new draw, and the pump bench now runs at the trim of the 560 MHz lock point (T = 30 at tt). There the starting point misses the row in three samples (19.54 ps in sample 2, 18.02 ps in sample 9 and 16.32 ps in sample 4). The split of each sample, made as in attempt 4, puts most of those three on the PFD, and 3.3 ps RMS on the buffer's input stage.

The candidate is the PFD of attempt 4 (the flops in pfd_dff) together with a dump buffer whose input stage has a lower offset. The PFD kept its 68 transistors in the same order, and the buffer kept its device count, so every sample drew the same normalised numbers in all three designs and the samples compare one by one (the V_CP offsets of every sample agree to 0.01 mV).

### The buffer's offset

In a scratch deck of the bias block and the pump at tt, a threshold shift of 1 mV on each input device moved the dump node by 1.00 mV, and on each load device by 0.40 to 0.42 mV. With the kit's mismatch coefficients (5.46 mV µm for nfet_01v8_lvt and 10.89 mV µm for pfet_01v8_lvt, divided by the square root of the gate area) this gives an offset sigma of 5.24 mV, 73 % of its variance from the 4/0.5 load mirror, whose gate is only 2 µm². Operating points over 40 mismatch seeds of the same deck gave 4.16 mV. The load's part cannot be cut by area alone. Its V_SG must stay near that of the output device XMP14 at eight times its current, or the buffer gets a systematic offset, and the mirror's pole falls with its gate area and costs phase margin. The load therefore went to L = 1 µm at the W that matches its V_SG, the input pair went wider, and the compensation was set again for the same or better unity-gain frequency and phase margin at the three corners.

The first buffer (a) had a 48/1 input pair, a 12/1 load, 0.81 pF and 6.4 kΩ (run folders a_*). Its offset sigma was 2.04 mV from the coefficients and 1.62 mV over the 40 seeds, and with the new PFD every sample met the row (at most 12.10 ps, sample 7). It was not kept, because the bias bench's V_REF ripple rose from 1.13 to 1.15 mV/V to 2.01 to 2.13 mV/V, beyond the 2 mV/V of dr3_vref_ripple. The input device's gate is V_REF, and its gate-drain overlap couples the first stage's output, which follows VDD, into V_REF's 15 pF. Scratch AC runs of the bias block and the pump showed the ripple growing with the input device's width (0.46, 0.64 and 1.00 mV/V at 5 MHz, the worse of tt and ff_cold, for 8, 16 and 32 µm at L = 1 µm). The kept buffer (b) therefore holds the input pair to 16 µm:

| Device | Starting point | Kept (b) | First buffer (a) |
|---|---|---|---|
| input pair XMN17, XMN18 (nfet_01v8_lvt) | 8/1 | 16/1 | 48/1 |
| load mirror XMP12, XMP13 (pfet_01v8_lvt) | 4/0.5 | 14/1 | 12/1 |
| compensation XC1 | 0.52 pF (16 × 16 µm) | 0.66 pF (18 × 18 µm) | 0.81 pF (20 × 20 µm) |
| zero resistor XR1 (res_high_po_0p35) | L = 5 µm, 5.9 kΩ | L = 5.5 µm, 6.4 kΩ | L = 5.5 µm, 6.4 kΩ |

The output device, the tail, the sinks and the 2 pF on the dump node are unchanged. The scratch deck gave these figures for the buffer alone, in unity feedback at T = 30 (the ripple at T = 32) with V_CP held at V_REF (loop gain from a voltage injected at XMN18's gate, step from a 1.25 ns UP pulse that takes the source current from the dump node):

| Figure | tt: start, b, a | ss_hot: start, b, a | ff_cold: start, b, a |
|---|---|---|---|
| offset sigma, kit coefficients (mV) | 5.24, 2.74, 2.04 | | |
| offset with both switches off (mV) | -0.19, 0.09, 0.36 | -0.16, -0.07, 0.26 | -0.20, 0.22, 0.45 |
| unity-gain frequency (MHz) | 38.1, 39.9, 40.6 | 29.7, 31.4, 31.9 | 50.6, 51.9, 52.1 |
| phase margin (degrees) | 73.0, 74.5, 76.2 | 74.6, 76.7, 78.7 | 71.9, 72.8, 74.3 |
| gain margin (dB) | 29.3, 26.2, 21.2 | 29.8, 26.3, 21.5 | 28.3, 25.6, 20.3 |
| dip after the step (mV) | 18.5, 18.7, 18.4 | 14.8, 14.9, 14.6 | 23.2, 23.6, 23.3 |
| overshoot after the dip (mV) | 4.02, 4.58, 4.98 | 2.93, 3.28, 3.56 | 5.66, 6.58, 7.15 |
| back within 1 mV (ns) | 15.1, 14.3, 13.6 | 18.0, 16.8, 15.9 | 12.2, 11.7, 11.1 |
| back within 0.1 mV (ns) | 20.4, 22.4, 25.2 | 26.0, 28.5, 31.6 | 15.7, 17.4, 19.9 |
| V_REF ripple, scratch AC at 5 MHz (mV/V) | 0.44, 0.63, 1.39 | 0.43, 0.61, 1.36 | 0.46, 0.66, 1.47 |

Operating points over the same 40 seeds gave 2.16 mV for b. Buffer b keeps the unity-gain frequency and the phase margin of the starting point at every corner and returns within 1 mV sooner, but it has 2.7 to 3.5 dB less gain margin, 12 to 16 % more overshoot and a slower last tenth of a millivolt. The slower tail most likely comes from the pole and zero of the larger load mirror, which no run separated. The tail keeps a V_DS of 0.31 V at ss_hot against a V_DSAT of 0.13 V.

### Ten samples at tt

`signoff sim signoff/pll.toml pump --corner tt --samples 10` at T = 30, with the part of each sample that the PFD and the buffer's input stage set, made as in attempt 4. The third error column is the PFD of attempt 5 with the starting buffer.

| Sample | error, start (ps) | error, kept (ps) | error, PFD alone (ps) | mismatch, start / kept (%) | PFD part, start / kept (ps) | input-stage part, start / kept (ps) |
|---|---|---|---|---|---|---|
| 1 | 13.64 | 4.34 | 2.68 | 1.20 / 1.20 | 15.80 / 4.57 | -3.71 / -2.51 |
| 2 | -19.54 | -6.83 | -9.91 | -2.50 / -2.51 | -13.65 / -5.87 | -5.27 / -2.13 |
| 3 | -2.46 | -0.18 | -1.98 | -0.17 / -0.24 | 0.46 / 0.17 | -3.48 / -2.22 |
| 4 | -16.32 | -3.25 | -5.19 | -0.42 / -0.35 | -16.17 / -6.58 | -2.86 / -0.83 |
| 5 | -5.69 | -5.54 | -3.17 | -1.99 / -2.01 | -1.83 / -0.70 | 4.17 / 1.59 |
| 6 | -0.57 | -1.32 | 0.90 | -1.51 / -1.50 | 1.34 / 1.09 | 3.90 / 0.67 |
| 7 | 11.58 | 12.36 | 12.85 | 0.32 / 0.30 | 1.03 / 1.13 | 2.76 / 1.47 |
| 8 | -14.82 | -11.36 | -11.96 | -0.43 / -0.43 | -0.72 / 1.02 | -2.22 / -1.35 |
| 9 | 18.02 | 10.39 | 9.61 | 1.69 / 1.68 | 15.00 / 6.03 | -1.38 / -1.22 |
| 10 | 11.11 | 9.86 | 9.52 | 1.33 / 1.34 | 4.29 / 0.92 | 1.05 / 1.30 |

The row is met in all ten samples, at most 12.36 ps (sample 7) against 19.54 ps. The RMS over the samples fell from 12.94 to 7.72 ps, the PFD's part from 9.74 to 3.74 ps and the input stage's part from 3.32 to 1.63 ps. Buffer a gave at most 12.10 ps and an input-stage part of 1.23 ps RMS. mismatch_pct is unchanged (at most 2.51 %, sample 2), and so are the V_CP offsets (-10.09 to 8.95 mV).

Samples 7 and 8 now lead. Their V_CP offsets are -10.09 and +8.95 mV, and with the threshold shifts of the op-amp's 30 devices also set to zero they give 5.35 and 0.58 ps, so about 7.0 and -11.9 ps of their error come from the op-amp's offset through the dump node's steps (doc/blocks/pump.md, about 1 ps per mV). With the op-amp, the PFD and the input stage all at zero mismatch they give 3.05 and 1.39 ps. The op-amp's offset is the next term to lower.

### Corners and other benches

The kept candidate moved the pump bench's error without mismatch from 1.23, 5.87 and 0.49 ps at tt, ss_hot and ff_cold to 2.67, 2.75 and 3.74 ps. The PFD alone gives 2.35, 2.73 and 3.32 ps, so the PFD sets the change and the buffer adds at most 0.4 ps. The reset pulses in the pump bench fell from 257.5/249.4, 328.8/317.7 and 208.1/201.3 ps (UP/DN) to 248.7/241.4, 322.6/312.9 and 197.5/191.2 ps, and UP and DN still reach 1.86, 1.76 and 1.95 V in the in-phase pulses. In the pfd bench the reset pulse fell from 252.8, 323.4 and 204.6 ps to 245.4, 317.4 and 194.4 ps, to 213.6 ps at ff and 105 °C and to 311.8 ps at ss and -40 °C, the complement skews stayed within 13 ps and EN low held both outputs low.

The chargepump bench's rows at both codes, start and kept (mV):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dump_offset_high_t32_mv | 2.21, 1.43 | 2.16, 1.18 | 2.40, 1.70 |
| dump_offset_high_t47_mv | 4.09, 2.44 | 3.77, 2.02 | 5.02, 3.15 |
| dump_offset_low_t32_mv | -1.83, -0.84 | -1.83, -0.99 | -1.85, -0.75 |
| dump_offset_low_t47_mv | -2.48, -1.22 | -2.49, -1.37 | -2.50, -1.13 |
| vref_move_t32_mv | 0.021, 0.039 | 0.014, 0.026 | 0.030, 0.058 |
| vref_move_t47_mv | 0.029, 0.055 | 0.020, 0.037 | 0.042, 0.080 |
| dump_move_mv | 19.8, 19.9 | 15.7, 15.8 | 24.8, 25.2 |
| dump_move_t47_mv | 28.7, 28.9 | 22.9, 23.0 | 35.6, 36.3 |

The currents agree to the printed digits, the charges within 0.03 fC, and i_vdd_ua rose by 0.1 µA. Over ten mismatch seeds of the nine operating points in the scratch deck, the dump node spans -4.9 to 6.7 mV at both codes against -11.1 to 11.9 mV before. In the bias bench dr3_vref_ripple reads 1.31, 1.30 and 1.34 mV/V against 1.13, 1.13 and 1.15 mV/V. The blocks bench at tt gives the same phase margin (60.66 degrees) and random jitter (7.56 ps), a reset pulse of 240.2 ps against 247.2 ps, PFD edge noise of 200 fs against 357 fs, supply_jitter of 43.3 ps against 46.2 ps and lock_time of 3.725 µs against 3.7 µs. The tspc and divider benches, which do not contain the PFD, read as in doc/blocks/digital.md. powerdown_supply reads 30.0 nA, 267.6 nA and 4.720 µA against 29.5 nA, 264.1 nA and 4.720 µA, with the PFD's leakage up by 0.5 nA at tt and 3.4 nA at ss_hot. The loop bench was not run.

### Runs

Every figure is from the schematic, with the extracted oscillator where the bench uses it. The starting point's runs were made in a copy of commit 4bcabab (`git archive`), the runs of the PFD alone in the same copy with the candidate's pfd.spice, pfd_dff.spice and signoff/pll.toml. The run folders are under /work/runs/pfd5/ and are not kept in the project.

| Run | Command | Folders |
|---|---|---|
| 10 samples | `signoff sim signoff/pll.toml pump --corner tt --samples 10` | base_tt_samples, pfd_tt_samples, a_tt_samples, b_tt_samples |
| corners without mismatch | `signoff sim signoff/pll.toml pump --corner tt,ss_hot,ff_cold --samples 0` | base_pump_tt, base_pump_corners, pfd_pump_corners, b_pump_corners |
| parts of each sample | the sample's own deck rerun in ngspice with `alter @m.DEVICE[delvto]=0` after the deck's `reset` | scratch/split_* |
| buffer figures | scratch decks of the bias block and the pump (op, ac, tran) | scratch |
| chargepump, bias, powerdown | `signoff sim signoff/pll.toml BENCH --corner tt,ss_hot,ff_cold` | base_*, a_*, b_* |
| pfd, tspc, divider | the same, and pfd at ff_cold with `--at temp=105` and at ss_hot with `--at temp=-40` | base_pfd, pfd_bench*, tspc_bench, divider_bench |
| blocks | `signoff sim signoff/pll.toml blocks --corner tt` | base_blocks_tt, a_blocks_tt, b_blocks_tt |

## State

Attempt 5 is in place: the PFD's flops are pfd_dff, and the dump buffer is buffer b above. The row is met in all ten samples at tt (at most 12.36 ps, sample 7). The two worst samples are now set by the op-amp's offset through the dump node, which holds V_REF while V_CP sits at the op-amp's offset.
