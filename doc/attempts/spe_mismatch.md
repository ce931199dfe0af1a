# Static phase error from pump and PFD mismatch

The project's row spe_mismatch holds the static phase error that the pump's net charge per reference cycle gives in lock, with the PFD's own reset pulses, to 15 ps in each of the 10 fixed-seed mismatch samples at tt (the budget's share for pump mismatch). The figure comes from the pump bench (pll/pumpbench.py, doc/blocks/pump.md), which runs bias, the PFD, the pump, the regulator and the filter at the 560 MHz lock point with the ring loaded as in pll_core. Every figure here is from the schematic.

## Attempts

The first three rows are at tt without mismatch. Their runs sit in a copy of the project tree under build/pumpfix/, which is not kept. Attempt 4 is described below the table.

| Attempt | Change | Result | Cause |
|---|---|---|---|
| starting point | pump units 8/1 (NMOS) and 20/1 (PMOS), NMOS switches 2/0.15 lvt, dump buffer on V_REF | 10 samples (signoff sim -j 2 signoff/pll.toml pump --samples 10): mismatch up to 5.05 %, static error 15.2 to 26.2 ps in 7 of 10 samples; 7.7 ps without mismatch, of which 7.9 ps is timing | the source current passes two mirror stages and the sink one, at 0.12 to 0.15 V of overdrive, and the UP and DN pulses differ in width and injected charge |
| 1 | mirror units four times the gate area at the same W/L, NMOS switches 6/0.35 like the PMOS ones, dump buffer on V_CP | -14.8 ps, timing -15.6 ps, UP and DN widths 11.3 ps apart (6.5 ps before) | the NMOS switch's channel charge and its load on the PFD's UP output outweigh the PMOS pair |
| 2 | as attempt 1 with the PFD's output drivers twice as wide, then with NMOS switches 3/0.25 | timing -20.9 ps, then -6.8 ps | faster edges move the injected-charge balance toward the sink |
| 3 | original PFD, NMOS switches 3.6/0.25 lvt, larger mirror units and the dump buffer of attempt 1 | 1.68, 1.64 and 0.10 ps at tt, ss_hot and ff_cold; 10 samples: mismatch at most 2.77 %, static error 16.87 ps in sample 4 and 15.88 ps in sample 1, the other eight within 15 ps | the remaining error is mostly the PFD's UP/DN width difference under mismatch (27.2 ps in sample 4) |
| 4 | the PFD's flops in a cell of their own (pfd_dff) with the output stage and its reset pfet at twice the tspc_dff width, and the first two stages of every PFD output path at twice the width | 10 samples: 18.87 ps in sample 6 and 17.07 ps in sample 10 against 17.63 and 15.12 ps, mismatch at most 2.69 % (sample 8) as before; the PFD's own part fell from 9.7 to 3.7 ps RMS over the samples | samples 6 and 10 are set by the offset of the dump buffer's input stage (10.1 and -15.0 ps), which the PFD cannot reach; not kept |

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

## State

Attempt 3 is in place (spice/pump.spice) with the first PFD. The row stays unmet at 17.63 ps (sample 6) and 15.12 ps (sample 10), and stands in signoff/pending. The dump buffer's input stage sets most of the error in both samples. An input pair and load mirror of larger area, together with the PFD of attempt 4, is the next change.
