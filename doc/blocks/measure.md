# Measurement code

The measurements of humming-rail are Python functions on simulated waveforms, with an ngspice runner and a raw-file reader under them. The package `pll` holds them:

| Module | Contents |
|---|---|
| pll/measure.py | pure functions on numpy arrays (times in seconds) |
| pll/rawfile.py | `read(path, plot=-1)`, the ngspice raw reader |
| pll/spice.py | `run`, `run_text`, `printed`, `header`, `netlist`, `corner` |
| pll/blocks.py | the block measurements of the blocks and loop benches |
| pll/bench.py | `python3 -m pll.bench blocks` and `python3 -m pll.bench loop` |

## Waveform measurements

Every function refuses empty, non-numeric or too short input, NaN, unsorted time and a window with no data by raising ValueError, so a broken simulation can never turn into a figure.

| Function | Result |
|---|---|
| `crossings(t, v, level, rising=True)` | linearly interpolated times at which v passes level in one direction |
| `frequency(t, v, level, start, stop)` | (n - 1) over the time from the first to the last of the n rising crossings inside the window |
| `phase_errors(ref_edges, fb_edges)` | FB edge minus its nearest REF edge, for each paired REF edge (positive when FB lags) |
| `lock_decision(ref, fb, start, stop, pp_limit=20e-12, mean_limit=100e-12)` | locked, ref_count, fb_count, error_pp, error_mean |
| `mean_difference(t, a, b, start, stop)` | trapezoidal time average of a - b, interpolated at the window's ends |
| `reference_spur_dbc(out_edges, f_ref, start, stop)` | reference spur in dBc from the output's rising edges |
| `average_power(t, current, volts, start, stop)` | power delivered by a supply source, from its ngspice branch current |
| `worst(values, kind)` | the largest ('max') or smallest ('min') value and its index |
| `band_overlap(f_low, f_high)` | least f_high[k + 1] - f_low[k] over adjacent bands, band 0 fastest |

`phase_errors` pairs each FB edge with the nearest REF edge. It refuses counts that differ by more than one, two FB edges on one REF edge, a REF edge without an FB edge between paired ones, and an FB edge within 5 % of a period of the midpoint between two REF edges.

`lock_decision` counts each FB edge with its nearest REF edge, so that a pair split by the window's edge is counted once. The loop is locked only if every REF edge inside the window has exactly one FB edge, the phase error varies by less than pp_limit and its mean lies within mean_limit. An FB with no edges at all gives locked false, with NaN errors, rather than an exception.

`reference_spur_dbc` fits the edge times inside the window with a straight line (the ideal edges of the mean period) and a sine and cosine at f_ref, in one least-squares solution, so that a window of partial reference cycles leaves no slope in the time-interval error. With A the amplitude of the fitted sinusoid and f_out the inverse of the fitted period, the peak phase deviation is phi = 2 pi f_out A and the spur is 20 log10(phi / 2), the narrow-band FM sideband. A sinusoidal error of 1 ps at 40 MHz on a 720 MHz clock gives -52.91 dBc.

`average_power` returns the mean of -V I, because ngspice's branch current flows into the source's positive node and so reads negative for a supply that delivers power. A result that is not positive raises ValueError, since it means the current was taken with the wrong sign or from the wrong source.

## Raw files and the runner

`rawfile.read` reads binary and ascii raw files, real and complex, with any number of plots, and returns the chosen plot (the last by default) as a dictionary of lower-case vector names. Branch currents appear under both spellings, `i(vdd)` and `vdd#branch`. The scale of a complex plot (frequency) is returned as real. A missing file, a header that does not parse, unknown flags and a file shorter than its header promises all raise ValueError.

`spice.run(name, body, folder=None, includes=(), timeout=1800)` writes `folder/name.sp` (folder defaults to $SIGNOFF_DIR) with a title line, `.include` of $SIGNOFF_HEADER, $SIGNOFF_NETLIST and each of includes (relative paths are taken from the project root), then the body. A body without a `.control` block gets one that runs it and writes `name.raw`. A body with its own block must write `name.raw` itself. The runner writes a `.spiceinit` beside the deck (one thread, ngbehavior=hsa, as signoff's own runs use) and runs `ngspice -b` in that folder. A time-out, a non-zero exit or any error line in the log (lines that begin with Error or Fatal, aborted or interrupted simulations, Timestep too small, doAnalyses, a missing vector, a model or subcircuit that cannot be found, wrong parameter counts, a missing include file) raises RuntimeError that names the log. `run_text` does the same for a deck that prints its own results and returns ngspice's output, which `printed` turns into a dictionary of `name = number` lines. `header`, `netlist` and `corner` raise RuntimeError when signoff's variables are unset or name a missing file.

## Block measurements

`blocks.measure_all()` measures every block at the corner that signoff sets, in small decks of the leaf cells from $SIGNOFF_NETLIST. Each block is measured even when another fails. A failure raises BlockFailure, which carries the figures that were measured and one line for each block that was not, and the bench prints both and exits with 1.

| Figure | Unit | Testbench |
|---|---|---|
| f_mid_mhz_b0 .. b7 | MHz | each band's ring with its level_shifter, which drives a driver into 1 pF, supplied from a source through 1 ohm at V_MID = 0.65 VDD |
| kvco_mhz_per_v_b0 .. b7 | MHz/V | the same at V_MID - 5 % and V_MID + 5 % (half a band step either side), frequency difference over the difference of the ring's own supply |
| ring_current_ma | mA | largest band's mean supply current at V_MID |
| icp_up_ua, icp_dn_ua | µA | bias and pump with V_CP held by a source at the bias's settled V_REF, UP alone and then DN alone (both currents read positive), at the nominal trim T = 32 |
| icp_up_ua_t16 .. icp_dn_ua_t47 | µA | the same at every trim T from 16 to 47 |
| trim_dnl_lsb, trim_inl_lsb | LSB | the trim's worst step against its mean step, and its worst distance from the line through the end codes, in that mean step, the worse of UP and DN |
| trim_step_max_pct, trim_step_min_pct | % | the trim's largest and smallest step against the same direction's current at T = 32 |
| opamp_gain_db, opamp_ugf_mhz | dB, MHz | .ac from V_CP to the pass device's gate inside the regulator, CAL low, ring as a resistor |
| opamp_pole1_hz, opamp_pole2_hz | Hz | -3 dB point, and the frequency at which the phase reaches -135° |
| filter_r1_ohm, filter_c1_f, filter_r2_ohm, filter_c2_f | Ω, F | two series RC branches fitted to the loop_filter cell's admittance from V_CP to V_REG, 1 kHz to 1 GHz |
| pulse_rp_ohm_late_1ns .. pulse_rp_ohm_early_6ns | Ω | proportional resistance of pump, filter and regulator on trains of pump pulses, FB late or early by 1, 3 and 6 ns, in pll_core with FB from the testbench |
| pulse_step_mv_late_1ns .. pulse_step_mv_early_6ns | mV | V_REG step per pulse of the same trains |
| pulse_band | | the band of those trains, the one nearest 720 MHz at V_MID |
| pulse_ring_f_mhz, pulse_ring_v | MHz, V | mean frequency of CLK and mean V_REG over the periods in phase of the same run, after the first train |
| vcp_area_mv_ns_late_500ps .. vcp_area_mv_ns_early_8000ps | mV ns | area of V_CP - V_REF that one comparison with FB late or early by 0.5, 1, 2, 4 and 8 ns leaves beyond the comparisons in phase; loop bench only |
| vcp_area_mv_ns_release | mV ns | area of V_CP - V_REF that the fall of CAL leaves, from the same run |
| area_band | | the band of that run, the one that the search keeps for 720 MHz at V_MID |

The ring measurement runs three decks of 30 ns, one for each supply level, with one ring for each band. The rings start with OUT held low by `.ic`, and the frequency is taken at half the ring's supply from the fourth rising edge to the end of the run. The first cycles after the release run up to 2 % short, and a window that began at a fixed 5 ns took one of them into the slow bands' average, which moved band 4 at ss_hot by 4 % and made its K_VCO lower than band 5's. A ring that gives fewer than six rising edges in 30 ns fails the measurement, so a ring below about 200 MHz needs a longer run.

The pump deck solves operating points of the bias and the pump. The first finds V_REF and V_CP is held there from then on, and then each trim code, set through 1 kΩ by `spice.trim_lines`, gets one with UP alone on and one with DN alone on. Each operating point prints I_CP, V_REF, V_CP and the bias's IREF. An IREF under 5 µA (a bias that did not start), a V_REF more than 2.5 % from VDD/2, a V_CP more than 1 mV from V_REF or a missing value fails the measurement, and so does a trim whose currents are not positive or do not rise from T = 16 to 47. The deck takes 4 to 9 s of CPU.

The op-amp is measured inside the regulator with its own load, the pass device's gate with R_C and C_C. The gate net is the fifth node of the regulator's `opamp` instance. V_REG is loaded by a resistor that draws the largest band current at V_MID, and a DC servo from V_REG through a divider and a 1 MH inductor sets V_CP so that V_REG sits at V_MID with V_REF on INN. The AC enters V_CP through 1 F. A response whose low-frequency phase is not near 0° (INP acting as the inverting input) fails the measurement. Note that the response from V_CP to the gate carries the zero of R_C and C_C (near 19 MHz with 410 Ω and 20 pF), so the two-pole figures describe it well only up to about 10 MHz. At tt the phase at the unity-gain frequency is about -50° where a two-pole response with the same poles would give -96°.

The filter fit starts from a linear least-squares solution and is refined on the relative error of the admittance. A fit worse than 5 % anywhere in the sweep fails. The branch with the larger capacitor is reported as R2 and C2, the zero branch.

The pulse measurement runs pll_core itself with the divider's output cut from the PFD's FB input (`blocks.pulse_core`), so every block and wire load is as in the chip and the divider still loads the ring. REF and FB come from 50 Ω sources with 100 ps edges and every control input from a logic-level source through 1 kΩ, as in the loop deck, with N = 18. The regulator holds the CAL preset at V_MID until 60 ns, and then CAL falls and PUMP_EN rises 1 ns before the first REF edge. For each offset, late and then early, the sequence (`model.pulse_sequence`) holds three periods with FB in phase and six with FB rising that much after (or before) REF, and FB always falls with REF. The mean of V_REG over each period, centred on the REF edge, gives the step and R_p through `model.pulse_resistances`, from a line through the last three windows of each train and the last window before it. The periods in phase after the first train also give the ring's frequency at CLK and the mean V_REG, the ring under its own regulator. A train in which V_REG steps the wrong way, or an R_p that is not positive, fails the measurement. The run is 1.41 µs long with the loop deck's 28 ps step cap, and it costs 240 to 283 s of CPU (cpu_pulse_s of the loop runs build/agree3/r1_CORNER).

The area run (`blocks.area_figures`) belongs to the loop bench alone (`measure_all(loop=True, areas=True)`). Its deck (`blocks.area_deck`) holds the bias, pump, regulator, filter and the ring of the band that the search keeps for 720 MHz, with its driver into 1 pF, wired as in pll_core with pll_core's wire estimates on V_REF, IREF, IBUF, V_CP, V_REG and CLK. The divider is left out, as in the ring bench, because it loads CLK and not V_REG. The regulator holds the CAL preset at V_MID until 60 ns. CAL then falls, and from 1 ns later the pump's four switch gates are driven from 50 Ω sources with 100 ps edges as the crossed PFD drives them, one REF edge a period: REF turns the sink on and FB the source, and both turn off the measured reset width after the later edge. The sequence (`blocks.area_sequence`) holds six periods in phase and then, for each width of 0.5, 1, 2, 4 and 8 ns, one period with FB late followed by two in phase and one with FB early followed by two in phase, 36 periods in all (0.95 µs with the 28 ps step cap of the loop deck). The area of a comparison out of phase is the integral of V_CP - V_REF over its own period, centred on the REF edge, and the two after it, less the mean of the period before (`blocks.pulse_areas`). The ring runs free at about 700 MHz and puts a ripple of a few millivolts on V_CP, so each integral is averaged over 64 positions of its window spread over one ring period (at the band's frequency at V_MID), which leaves less than 0.1 mV ns. The release area is the integral from the fall of CAL to the sixth period in phase, less that period's mean (`blocks.release_area`). Its start is not averaged, because V_CP sits on the preset tap before it. A window outside the run, a comparison without periods in phase on both sides, a garbled waveform, or a V_REF more than 45 mV from VDD/2 at the start fails the measurement.

The run leaves the pump's charge as it is: the change of charge on C1 and C2 from the period before a comparison to the period after it was within 3 % of I_CP times the width at 0.5 ns and within 1 % from 2 ns at ff_cold (/work/runs/acq/area2_ff_cold, filter nodes saved). With three periods in phase after the close, the first comparison still took part of the release into its area (-40 mV ns in place of -3.6 mV ns at ss_hot, /work/runs/acq/area4_ss_hot), so the run holds six.

## Tests

The tests run with `python3 -m pytest -q tests` from the project's root. Every waveform function is checked on a synthetic signal with a known answer: a 720 MHz clock with FB 30 ps late (+30 ps, and -30 ps with REF and FB swapped), a 1 ps sinusoidal error at 40 MHz (-52.91 dBc, and 6.02 dB more at 2 ps), a supply delivering 5 mA at 1.8 V (9 mW), and the worst of unequal values in both orders. The raw reader is checked on an RC step deck (tests/cases/rc_step.sp) that ngspice runs at test time into binary and ascii files, on a hand-written two-plot file (tests/cases/two_plots_raw.txt), and on truncated and garbled copies. The runner is checked with an empty header and a resistor divider (tests/cases/divider_stub.spice) and with decks that must fail. The block measurements and the bench are checked against behavioural stand-ins with known answers (tests/cases/stand_in_cells.spice, stand_in_regulator.spice, stand_in_preset_regulator.spice and stand_in_divider.spice, test use only). The tests of the measurement code take about 15 s.

## Measured figures

All figures are from the schematic, made with `signoff sim signoff/pll.toml blocks --corner CORNER` at tt, ss_hot and ff_cold with the netlists of the blocks as they stood at the time of the run.

| Band | f at V_MID, tt (MHz) | K_VCO, tt (MHz/V) | f, ss_hot | K_VCO, ss_hot | f, ff_cold | K_VCO, ff_cold |
|---|---|---|---|---|---|---|
| 0 | 1128.9 | 1897.8 | 792.92 | 1409.7 | 1617.1 | 2463.7 |
| 1 | 935.08 | 1660.4 | 662.63 | 1228.6 | 1349.5 | 2175.1 |
| 2 | 768.2 | 1416.1 | 536.98 | 1044.7 | 1128.2 | 1882.4 |
| 3 | 650.3 | 1221.2 | 449.8 | 893.66 | 967.18 | 1642.4 |
| 4 | 556.6 | 1053.7 | 379.82 | 761.28 | 837.86 | 1436.6 |
| 5 | 489.44 | 930.78 | 331.38 | 666.41 | 742.62 | 1280.7 |
| 6 | 435.2 | 829.2 | 292.51 | 588.6 | 664.84 | 1150.5 |
| 7 | 392.53 | 748.93 | 262.49 | 528.39 | 602.75 | 1045.6 |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring_current_ma | 1.309 | 0.918 | 1.900 |
| icp_up_ua | 39.99 | 33.67 | 48.92 |
| icp_dn_ua | 40.19 | 33.77 | 49.34 |
| opamp_gain_db | 46.46 | 45.89 | 47.02 |
| opamp_ugf_mhz | 31.9 | 22.4 | 75.5 |
| opamp_pole1_hz | 82.1 k | 64.6 k | 121 k |
| opamp_pole2_hz | 304 M | 243 M | 382 M |
| filter_r1_ohm | 2009 | 2279 | 1750 |
| filter_c1_f | 4.01 p | 4.49 p | 3.56 p |
| filter_r2_ohm | 2003 | 2292 | 1731 |
| filter_c2_f | 199.8 p | 223.2 p | 177.5 p |
| cpu_s | 107 | 108 | 173 |

## Sign-off CPU

The whole sign-off must fit 10,000 s of CPU (DR23). The table gives the CPU of each point of a bench before and after a change that made it cheaper. Before is the clean-clone CI run of c64558d, and after is the run named, on a machine shared with other work, so it reads high against CI.

| Bench | Corner | Point | Before (s) | After (s) | Run after |
|---|---|---|---|---|---|
| pushing | tt | 100 kHz | 1587 | 850 | build/pushing_new_tt_1e5 |
| pushing | tt | 1 MHz | 640 | 449 | build/pushing_new_tt_1e6 |
| pushing | tt | 5 MHz | 332 | 303 | build/pushing_new_tt_5e6 |
| pushing | ss_hot | 100 kHz | 1519 | 599 | build/pushing_new_ss_hot_1e5 |
| pushing | ss_hot | 1 MHz | 646 | 422 | build/pushing_new_ss_hot_1e6 |
| pushing | ss_hot | 5 MHz | 341 | 204 | build/pushing_new_ss_hot_5e6 |
| pushing | ff_cold | 100 kHz | 1692 | 730 | build/pushing_new_ff_cold_1e5 |
| pushing | ff_cold | 1 MHz | 958 | 505 | build/pushing_new_ff_cold_1e6 |
| pushing | ff_cold | 5 MHz | 539 | 201 | build/pushing_new_ff_cold_5e6 |

The pushing bench runs one lock point and fits 100 kHz over 2.01 µs (doc/blocks/pushing.md). Started together with the bench before, its tt point at 100 kHz took 954 s against 2072 s. The nine runs after took 4263 s together at their loads, and at the CI run's load the nine points come to about 3790 s against 8252 s.

The other levers were each measured at tt with the change and without it, both runs on the same machine at about the same load (KLU in a deck, the merged oscillator netlist and the regulator's split were run side by side). The figures they touch are compared run for run.

| Lever | Bench or deck | CPU without, with (s) | Figures without, with | Runs |
|---|---|---|---|---|
| `.options klu` | a blocks ring deck (eight rings, 30 ns) | 82, 62 | every band's frequency equal to 10^-12 | the ring_mid deck of build/base/loop, run again with KLU |
| `.options klu` | ring bench | 166, 154 | equal | build/runs/pair_sparse_ring, pair_klu_ring |
| `.options klu` | regulator bench (before its split) | 499, 396 | equal within 0.06 % (ring_start 0.26 ns later) | pair_sparse_regulator, pair_klu_regulator |
| `.options klu` | bias, pfd, divider, vco_output benches | 55, 86, 124, 36 against 52, 80, 116, 31 | equal but bias's off current (0.086 against 0.086 nA, 0.16 %) | pair_sparse_CELL, pair_klu_CELL |
| `.options klu` (not kept) | tspc, chargepump, driver, vco benches | 43, 16, 1.9, 22.6 against 44, 18, 2.4, 22.3 | equal | the same pairs; these decks stay on Sparse |
| merged fingers | ring bench | 260, 213 | every band within 288 ppm | build/extract_ring_before, extract_ring_after (doc/blocks/layout.md) |
| merged fingers | vco_output bench | 54, 46 | frequencies and duty equal | build/extract_vco_output_before, after |
| merged fingers, with the changes above | pushing bench, nine points | 4263 (unmerged, loads 2 to 9), 4202 (CI run of 42cf019) | largest point of each corner within 0.0004 %/%; single points moved by up to 0.0033 %/% (doc/blocks/pushing.md, Sign-off cost) | build/pushing_new_CORNER_F and the CI run |
| regulator's cal release in its own deck | regulator bench | 391, 90 + 37 | within a few µV of V_REG (doc/blocks/regulator.md) | reg_whole, reg_split and reg_release |
| V_LOW rings from 30 ns, slow bands again | blocks bench, V_LOW deck | 310, 27 | the band table equal (lock_time 3.70 and 3.75 µs, see below) | build/base/blocks and build/runs/blocks1_tt |

The blocks bench took 941 s at tt with KLU in its transient decks, the merged netlist and the shorter V_LOW runs (build/runs/blocks1_tt, load about 2) against 1874 s before (build/base/blocks, load about 9): rings 97 against 250 s, the model's rings 74 against 438 s, the pulse run 476 against 677 s and the noise runs 267 against 477 s. Every printed figure moved by less than 0.3 % but the pulse run's at 1 ns (2 to 4 %, which two runs of the same deck showed before, doc/attempts/model_agreement.md), the ring's small ISF dc terms (0.0026 against 0.0028) and lock_time (3.70 against 3.75 µs, one reference cycle, through the 1 ns pulse figures).

The loop bench takes only the small-signal block figures that its model needs. At tt its block measurements took 129 s (build/runs/loop2_tt) against 1363 s (build/base/loop: rings, pump, op-amp, filter, presets, reset width, the pulse run and the model's rings), and its transistor runs 2153 s over 5.78 µs of simulated time (the settling run, its window and the 77 cycles after the REF phase step of the model comparison) against 1870 s over 4.03 µs before, both at a load of 7 to 9. The in-lock figures moved because the band plates now start at their level (doc/blocks/loop.md).

The planted R2 slip reran the blocks bench at three corners, about 3900 s in CI. It now fails row margins_bandwidth_max of the margins bench (3.08 MHz at tt against 2.5), which takes 41 s at tt (build/runs/margins_r2_tt, and 1.53 MHz without the slip in build/runs/margins1_tt).

With every lever above, the clean-clone CI run of 42cf019 spent 17,741 s of CPU on the whole .ci/run, against about 25,000 s in that of c64558d; the README gives each bench's share and doc/attempts/ci_cpu.md the attempts. It is still above the 10,000 s budget.

## Open items

The blocks bench prints the block figures only. The rows phase_margin, bandwidth_min, bandwidth_max, random_jitter, lock_time and supply_jitter need the loop model's figures, and the noise sources and the ring's impulse sensitivity are not measured yet. The loop bench has been run here only against a stand-in for the loop code.
