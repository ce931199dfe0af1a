# Random jitter: op-amp noise

The specification allows 15 ps rms of random jitter from 10 kHz to 20 MHz at every corner. The estimate of pll/noise.py (doc/blocks/noise.md) gave 30.5, 32.7 and 26.9 ps at tt, ss_hot and ff_cold, and the regulator's op-amp alone gave 30.3, 32.3 and 26.7 ps of it. The op-amp's input-referred noise reaches V_REG with a gain of one, and V_REG noise moves the ring's frequency with K_VCO of 1.0 to 1.4 GHz/V, so the op-amp's noise voltage had to fall by about five times from 100 kHz to 10 MHz without losing the regulator's rejection (42 dB at 0.1, 1 and 5 MHz) or its phase margin (50° at light and heavy load).

The op-amp now meets this with lvt folding sinks of small area, a tail 2.5 times stronger and an input pair three times wider at a shorter length. The figures are in the tables under "Result".

## Method of the attempts

Each attempt was first judged on two scratch decks in build/opnoise/, which are not kept in the project.

- Noise: the blocks bench's own supply-noise deck at the corner's worst lock point (noise_supply_nN.sp of the earlier blocks run, tt N = 18, ss_hot N = 15, ff_cold N = 14), with the op-amp replaced. The op-amp's V_REG noise density is carried to jitter through that run's own transfer (its opamp curve in phase_noise_CORNER.csv divided by its op-amp V_REG density), so the loop's T(f) is the earlier run's. The deck reproduces that run's op-amp jitter exactly (30.30, 32.33, 26.71 ps). All of its figures are model estimates.
- Rejection and margin: the loop-gain and rejection copies of benches/regulator.sp alone, with the ring equivalents fitted in an earlier regulator run. With the present op-amp it gives the bench's figures to 0.01 dB and 0.01° (for example -56.01, -54.53, -46.53 dB and 56.60° at tt). It also reads V_REG's common-mode node and, in an open-loop copy, the pass gate's movement against VDD at 100 kHz. These figures are from the schematic.

The op-amp noise figures below are this deck's estimate of the op-amp's own share; the total random jitter is from the blocks bench's noise code (see "Result").

## Attempts

| Attempt | Op-amp jitter tt / ss_hot / ff_cold (ps, model) | Rejection 0.1 / 1 / 5 MHz (dB), margin (°) | Cause | Kept |
|---|---|---|---|---|
| present op-amp, nfet_01v8 sinks 8/0.5 on the common-mode node | 34.3 / 36.7 / 30.6 | tt -56.0 / -54.5 / -46.5, ss_hot -43.2 at 5 MHz, 51.5 at ff_cold | sinks XM3, XM4 give 91 % of V_REG noise from 10 kHz to 1 MHz at tt, 98 % of it flicker at 10 kHz | starting point |
| sinks nfet_01v8 32/2, loads 4.8/0.6 | 13.6 / - / - | not run | common mode fell from 0.77 to 0.67 V (12 mV of offset), and the sinks' white noise was still 70 % above 1 MHz (gm of the sinks 2.3 times the input pair's) | no |
| sinks nfet_01v8 24/2 alone | 17.6 / - / - | tt -55.7 / -51.4 / -39.7 | 0.8 pF of sink gate on the common-mode node slows the path that makes the pass gate follow VDD | no |
| sinks nfet_01v8 16/1, input pair 60/0.5, R_C l 20 | 18.1 / - / - | tt -54.0 / -51.9 / -43.1 | the flicker of nfet_01v8 still dominates | no |
| sinks nfet_01v8_lvt 7.5/4, lvt cascodes, loads 4.8/0.6, input pair 60/0.5, R_C l 20 | 6.5 / 8.4 / 4.9 | tt -38.3 / -38.2 / -37.4, 51.9 at tt (regulator bench copy) | the lvt sinks' lower gm lets the common-mode node move 0.40 V/V with VDD instead of 0.26, and the output stage turns that into an open-loop gate movement of 0.56 V/V instead of 0.79 | no |
| sinks nfet_01v8_lvt 3.5/1, lvt cascodes, loads 0.8/0.15 | 11.6 / 14.2 / 9.1 | tt -47.1 / -46.8 / -44.8, ss_hot -42.9 at 5 MHz, 44.6 at ff_cold | the same common-mode movement, and more first-stage gain at ff_cold | no |
| random search of sink (lvt, L 1 to 2 µm), load, R_C and output-stage sizes, 80 points | 10 to 15 at ss_hot | no point held -43.5 dB and 52.5° at all three corners | sinks of L 1.5 to 2 µm lose the 5 MHz rejection (for example 36.6/2: -33.5 dB at tt), and a lower first-stage common mode costs margin | no |
| lvt sinks 14/1, lvt output-stage NMOS 4.8/0.5, input pair 60/0.5, R_C l 35 | 11.8 / 14.7 / 8.7 | tt -54.8 / -53.6 / -47.1, ss_hot -43.0 at 5 MHz, 47.7 at ff_cold | lvt output NMOS let the common mode sit at 0.67 V, where the lvt sinks' gm holds the common-mode node to 0.27 V/V; the loads' flicker and the sinks' white noise now lead, and the margin at ff_cold is short | no |
| as above with tail 60 (15 fingers), input pair 120/0.5, sinks 24/1, R_C l 13 to 15 | 6.2 / 7.9 / 4.6 | tt -58.0 / -57.4 / -50.0, ss_hot -44.3 at 5 MHz, 54.0 at ff_cold | input-pair gm 2.5 times the present one divides every first-stage source | yes, in fingers |
| the same in fingers (input pair 12 × 10 µm, tail 15 × 4 µm, sinks 4 × 6 µm), output-stage NMOS 4/0.5, R_C l 12 | 5.8 / 7.4 / 4.3 (blocks noise code: 5.79 / 7.41 / 4.28) | regulator bench: tt -59.9 / -60.6 / -51.2, ss_hot -56.8 / -54.7 / -45.1, ff_cold -54.6 / -60.4 / -56.0; 60.1 / 62.3 / 54.0 at light load; bias bench V_REF ripple 1.77 mV/V at 100 kHz and 2.21 mV/V at 5 MHz at tt | the tail's current follows VDD through the op-amp's bias string, so the tail moves with VDD, and 60 µm² of input gate couples that into V_REF (0.88 mV/V before) | no |
| input pair 60/0.35 in 6 fingers, R_C l 14 | 6.3 / 8.0 / 4.8 | tt -55.0 / -55.1 / -48.7, ss_hot -44.1 at 5 MHz, 54.2 at ff_cold; V_REF ripple 0.69 and 1.14 mV/V at tt (scratch copy of the bias bench) | a third of the gate area, and gm nearly kept because the pair runs near weak inversion | present design |

The nfet_01v8_lvt sink has far less flicker noise than an nfet_01v8 of the same area at the same current in this kit (at 3.5/1 it gives less flicker at V_REG than the nfet_01v8 at 32/2), and that is what made a small sink possible. The larger tail raises the op-amp's own current by about 120 µA at tt (285 against 164 µA in the opamp bench).

## Result

The estimate below is the blocks bench's noise code (`pll.noise.figures`) run on the present op-amp with the block figures of the same run. The blocks bench itself stops before its noise step at this tree, because its model step reads fewer than six ring edges in 30 ns from the slow bands at V_LOW (for example "band 2 ring gives 5 rising edges in 30 ns at 0.844 V" at tt, run build/opnoise/final_blocks_tt). The estimate was therefore made by a scratch driver (build/opnoise/jitter.py) that runs the bench's block steps, takes the lock points (N, band, V_REG, K_VCO) from the last complete blocks runs (build/noise/final_tt, build/noise/final_ss_hot, build/noise/blocks_ff_cold), and calls `figures()` as the bench does. The lock points depend on the ring and the band table alone. Every figure in this table is a model estimate.

| Figure (model) | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold | Limit |
|---|---|---|---|---|---|---|---|
| random_jitter_ps | 30.5 | 7.25 | 32.7 | 9.27 | 26.9 | 5.50 | 15 |
| worst N | 18 | 18 | 15 | 15 | 14 | 14 | |
| jitter_opamp_ps | 30.3 | 6.32 | 32.3 | 8.03 | 26.7 | 4.76 | 6 with V_REF (plan) |
| jitter_vref_ps | 0.46 | 0.46 | 0.50 | 0.50 | 0.41 | 0.41 | |
| jitter_regulator_ps | 0.21 | 0.16 | 0.35 | 0.33 | 0.11 | 0.08 | |
| jitter_ring_ps | 2.38 | 2.37 | 3.22 | 3.22 | 1.81 | 1.81 | 8 (plan) |
| jitter_filter_ps | 2.36 | 2.36 | 2.95 | 2.94 | 1.85 | 1.85 | |
| jitter_pump_ps | 1.12 | 1.11 | 1.44 | 1.44 | 0.85 | 0.85 | |
| jitter_iref_ps | 0.04 | 0.04 | 0.06 | 0.06 | 0.05 | 0.05 | |
| phase_noise_dbc_1mhz | -83.3 | -95.8 | -84.8 | -95.6 | -85.8 | -99.9 | |
| supply_jitter_pp_ps | 161.4 | 27.2 | 162.2 | 42.4 | 151.8 | 35.3 | 60 (stretch) |
| CPU of the run (s) | | 157 | | 209 | | 257 | |

The "before" columns are doc/blocks/noise.md's runs, made with the op-amp before its latest change. The op-amp of that change (loads and sinks on the common-mode node, nfet_01v8 sinks) gives 34.3, 36.7 and 30.6 ps on the scratch noise deck, so the present op-amp's share is 5.4, 4.6 and 6.4 times smaller than the one it replaces. The supply jitter falls with it, because the rejection rose at 5 MHz.

The plan's 6 ps for op-amp and V_REF together is missed at tt (6.3 ps) and ss_hot (8.0 ps) and met at ff_cold. In the earlier version with an input pair of 120/0.5 µm (runs build/opnoise/jitter_tt and build/opnoise/jitter_ss_hot) the op-amp gave 5.79 and 7.41 ps, and its V_REG noise at tt was 71 nV/√Hz at 10 kHz, 13.4 nV/√Hz at 1 MHz and 11.7 nV/√Hz at 10 MHz (the op-amp it replaces gave 527, 80 and 39 nV/√Hz on the scratch noise deck). There the PMOS loads XM7 and XM8 gave 51 % of it at 10 kHz and the sinks 37 %, nearly all flicker, and at 10 MHz the sinks' channel noise gave 65 % and the input pair 20 %. The loads are the next step, since they are the smallest devices in the first stage.

| Figure (schematic) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| psrr_100k_db | -42 | -55.0 | -58.1 | -49.1 |
| psrr_1m_db | -42 | -55.1 | -55.3 | -49.7 |
| psrr_5m_db | -42 | -48.7 | -44.1 | -48.6 |
| phase margin, light / heavy (deg) | 50 | 60.4 / 92.8 | 62.7 / 102.2 | 54.2 / 73.6 |
| preset_err_pct | 0.5 | 0.008 | 0.039 | 0.132 |
| reach_err_pct | 0.5 | 0.017 | 0.076 | 0.125 |
| vreg_low_ratio | 0.46 to 0.48 | 0.4693 | 0.4688 | 0.4693 |
| V_REF ripple, bias bench (mV/V) | 2 | 0.98 | 0.98 | 0.98 |
| op-amp i_vdd_ua, opamp bench (before) | | 285 (164) | 242 (141) | 357 (206) |
| CPU of the regulator run (s) | | 175 | 190 | 241 |

## Runs

| Figure | Command |
|---|---|
| regulator, tt | `signoff sim signoff/pll.toml regulator --corner tt --out build/opnoise/final2_reg_tt` |
| regulator, ss_hot | `signoff sim signoff/pll.toml regulator --corner ss_hot --out build/opnoise/final2_reg_ss_hot` |
| regulator, ff_cold | `signoff sim signoff/pll.toml regulator --corner ff_cold --out build/opnoise/final2_reg_ff_cold` |
| V_REF ripple, each corner | `signoff sim signoff/pll.toml bias --corner CORNER --out build/opnoise/final2_bias_CORNER` |
| op-amp, each corner | `signoff sim signoff/pll.toml opamp --corner CORNER --out build/opnoise/final2_opamp_CORNER` |
| blocks, tt (stops in its model step) | `signoff sim signoff/pll.toml blocks --corner tt --out build/opnoise/final_blocks_tt` |
| random jitter, each corner | `python3 build/opnoise/jitter.py CORNER spice/opamp.spice build/opnoise/jitter2_CORNER build/noise/RUN/spec/blocks/CORNER/command.log` |
