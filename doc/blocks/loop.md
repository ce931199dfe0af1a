# Loop

The loop is a charge-pump PLL whose filter sits in the feedback path of the regulator's op-amp. Pump current into V_CP flows through Z_f to V_REG, so V_REG(s) = V_REF - I(s) Z_f(s) with Z_f = (R2 + 1/sC2) || (R1 + 1/sC1), and the open-loop gain is T(s) = (I_CP / 2π)(2π K_VCO / s) Z_f(s) / N. UP and DN are crossed at the pump because the integrator inverts. The loop_filter cell holds R1, C1, R2 and C2, and pll_core holds every block as transistors.

## Filter

| Element | Value | Device |
|---|---|---|
| R2 | 2.0 kΩ | two res_high_po_0p35, l = 3.06 µm, in parallel |
| C2 | 200 pF | eight cap_mim_m3_1, 111.6 × 111.6 µm |
| R1 | 2.0 kΩ | res_high_po_0p35, l = 1.05 µm |
| C1 | 4.0 pF | cap_mim_m3_1, 44.65 × 44.65 µm |

The values were checked against the kit at tt with an operating point and a 1 MHz .ac (4.00 kΩ for l = 3.06 µm, 2.01 kΩ for l = 1.05 µm, 2.006 fF/µm²). The res_high_po_0p35 has about 0.96 kΩ of head resistance on top of 0.99 kΩ/µm, so R2 is made of two longer halves, in which the body sets most of the value. The MIM bottom plates are on V_REG, the regulated low-impedance node, and pll_core carries 1 pF on V_REG for them and their wiring.

The filter is designed for I_CP = 40 µA and N = 18 with the ring's measured gain. Band 2 is the band nearest 720 MHz at V_MID at tt (768 MHz), and its K_VCO between 0.95 and 1.05 V_MID is 1416 MHz/V (`blocks.ring_figures` at tt, schematic). The loop locks 720 MHz in band 2 near V_REG = 1.135 V, where the gain is about 1350 MHz/V. K_VCO VDD / f is therefore 3.3 to 3.4, about twice the 1.6 that the plan assumed. A first filter for 640 MHz/V (R2 = 4.0 kΩ, C2 = 100 pF, R1 = 2.0 kΩ, C1 = 2.5 pF) was replaced when the ring's gain was measured.

I_CP R2 K_VCO / N sets the unity-gain frequency, R2 C2 puts the zero at 0.40 MHz, and C1 = C2 / 50 with R1 puts the ripple pole near 20 MHz, which costs about 2° of margin. The margins below include half a reference period (12.5 ns) of sampling delay and are printed by `python3 -m pll.model design` (K_VCO at 0.8, 1 and 1.2 times 1416 MHz/V) and `python3 -m pll.model design 1350`.

| K_VCO (MHz/V) | Unity gain (MHz) | Phase margin (°) | Closed-loop -3 dB (MHz) | Peaking (dB) |
|---|---|---|---|---|
| 1133 | 0.86 | 59.0 | 1.26 | 2.4 |
| 1350 (lock point, tt) | 1.00 | 61.1 | 1.47 | 2.1 |
| 1416 (V_MID, tt) | 1.05 | 61.6 | 1.53 | 2.1 |
| 1699 | 1.23 | 63.2 | 1.81 | 1.8 |

A regulator pole at 20 MHz takes about 3° more. The phase margin and bandwidth rows are judged on the model with every block's figures at each corner, not on this table.

## Behavioural loop and block swaps

benches/behavioural/ holds a model of every block with the block's own ports (`<block>_model.sp`), the common testbench loop_bench.inc and one deck for each stage of the bring-up. The decks instantiate pll_core itself, so the top-level wiring is exercised from the first run. The models are a phase-integrating VCO with f = f0 + K_VCO (V_REG - V_MID) and an output swinging to V_REG, a comparator level shifter, an XSPICE divide-by-18 and tristate PFD with a 250 ps reset path, B-source pump currents, a single-pole op-amp (60 dB, 10 kHz) driving a transconductance pass device into a 600 Ω ring load, a VDD/2 bias with 10 µA sources, and a 50 Ω driver. The loop_filter cell is always the kit's. `make behavioural STAGE=loop_swap_regulator` runs a stage through signoff at a corner (pll/behavioural.py). The runner takes the leaf cells from signoff's netlist less those that the stage's models stand in for, finds the first FB edge in a short run in CAL, places REF 2 ns ahead of it, runs 4 µs after the close and judges lock over the last 40 reference cycles. The stage table below was made with an earlier form of the same steps outside the project, before the runner was written. `make behavioural STAGE=loop_behavioural` at tt gives locked = 1 with 8.2 ps peak to peak and -0.8 ps mean error (schematic of the kit's loop filter, behavioural blocks).

Each stage starts from the preset point with REF placed 2 ns ahead of the first FB edge after PUMP_EN rises, found by a short run with the loop open. The stages with the behavioural regulator hold V_REG at V_MID and V_CP at V_REF by .ic, and the stage with the transistor regulator presets V_REG in CAL mode. Lock is judged by `measure.lock_decision` over the last 40 reference cycles.

| Deck | On transistors | Filter | Run (µs) | Locked | Error p-p (ps) | Mean error (ps) | V_CP - V_REF (mV) |
|---|---|---|---|---|---|---|---|
| loop_behavioural.sp | none | 2.0 kΩ, 200 pF | 4 | yes | 6.9 | -0.1 | 0.01 |
| loop_swap_bias.sp | bias | 4.0 kΩ, 100 pF | 6 | yes | 6.4 | -0.5 | -0.01 |
| loop_swap_pump.sp | bias, pump | 4.0 kΩ, 100 pF | 4 | yes | 4.4 | -1.1 | 0.07 |
| loop_swap_ring.sp | bias, pump, ring | 2.0 kΩ, 200 pF | 4 | yes | 15.0 | -20.0 | 0.33 |
| loop_swap_regulator.sp | bias, pump, ring, regulator | 2.0 kΩ, 200 pF | 4.15 | yes | 16.8 | -6.9 | -0.57 |

All five were run at tt. The behavioural VCO runs at 768 MHz at V_MID with 1416 MHz/V, the measured band 2, and settles at V_REG = 1.136 V, where the transistor loop settles at 1.135 V. The bias and pump rows used the first filter and a behavioural VCO of 700 MHz and 640 MHz/V, before the ring's gain was known. The PFD, the divider, the level shifter and the driver were not swapped one at a time; they entered together in the transistor loop below, which locked on its first run.

The swaps found these faults:

| Stage | What broke | Cause | Fix |
|---|---|---|---|
| behavioural | the PFD never produced UP, the loop ran open | the model's reset gate took EN with the wrong polarity, so the flops stayed cleared once EN was high | the gate takes the inverse of EN |
| behavioural | the operating point did not converge | the VCO's phase integrator has no dc solution | .ic sets the phase to zero |
| pump | nothing broke, but the run took 15 times the CPU of the behavioural loop | the transistor pump and bias replace ideal sources | none; runs were cut to 4 µs |
| ring | nothing broke, but the loop settled with FB 20 ps early, against 1 ps with the behavioural ring | not isolated | none; the transistor loop settles at -4 ps |
| transistor loop | the operating point failed (gmin and source stepping), and the transient-op fallback ran over 10 minutes for 30 ns | an .ic on a ring node, which the smaller decks had tolerated | .nodeset on that node, plus a 300 µA, 200 ps current pulse into it at 1 ns from the testbench |
| transistor loop | the initial phase error came out 4.4 ns instead of 2 ns | without a kick the ring starts from numerical noise, at a different time in the open run and in the main run | the kick pulse makes the start time repeatable |
| transistor loop | the first FB edge reached the PFD 0.5 ns after the loop closed and 23 ns before the REF edge meant to lead it by 2 ns, so the loop started with FB 23 ns early | REF was placed against the first FB edge 3 ns after the close, but the PFD compares every edge after the close | the loop now closes 1 ns before REF and REF comes 2 ns before an FB edge (checked at tt: close at 170.8 ns, REF at 171.9 ns, FB at 173.8 ns) |

## Transistor loop

`pll.loop.run` builds the loop deck around pll_core with the leaf cells from the netlist and spice/pfd.spice, divider.spice, regulator.spice and pll_core.spice. VDD comes from {vdd} through 0.1 Ω, REF from a 50 Ω source with 100 ps edges, every control input from a logic-level source through 1 kΩ, and CLK_OUT drives 1 pF. N is 18, and the band is the one that pll_ctrl's search keeps for 720 MHz from the bands' measured frequencies at V_MID (`loop.preset_band` through `model.select_band`, band 2 at tt, band 0 at ss_hot and band 5 at ff_cold on the extracted cell). Where a near tie lets the search keep either of two bands, the usual one is run, because a second transistor loop would double the bench. The loop starts in the regulator's CAL mode, so the operating point is the preset itself (V_REG = V_MID, V_CP near V_REF, the filter capacitors charged), and the ring is started by a 200 ps current pulse at 1 ns. A run that stays in CAL finds the first FB edge after 63 ns. The main run then drops CAL and raises PUMP_EN 1 ns before a REF edge that leads that FB edge by 2 ns. Integration is trap with a 28 ps maximum step, and only REF, FB, V_CP, V_REF, V_REG, CLK_OUT and the supply current are saved.

The deck can also put a sinusoid on the supply source (`loop.deck`, ripple = amplitude, frequency and start), which the loop bench never does. The supply_ripple bench runs it with 20 mV at 1 MHz from 0.5 µs and no phase step, for the check of the model's supply jitter (doc/blocks/model.md).

The bench measures only the block figures that its model needs (`blocks.measure_all(loop=True, areas=True)`): the rings at V_MID and half a band step either side, the pump currents, the op-amp and filter ac, the presets and the PFD's reset width, and the area run of the model's large-signal path (doc/blocks/measure.md). The run length and the phase-step comparison take the small-signal figures alone, and only the acquisition comparison takes the area run's figures as well.

The length of the main run is a count of reference cycles, fixed before it starts. `model.settling_cycles` is given the loop parameters and the band table that this run's own blocks figures give, the band, V_REG at the close from the CAL run and the 2 ns phase error. It returns the cycle at which the model's last 40 cycles first meet the lock criterion. The run lasts that many cycles plus a 40-cycle window, over which lock is judged, and then the REF phase step and the model's settling time from it (below). No figure depends on CPU time. The ngspice time-out (3 hours, pll/spice.py) and the bench's 120 minutes only guard against a hung run.

A band capacitor on an open switch has its bottom plate on the switch's drain, and once the ring runs the plate is pumped up through the switch for microseconds (doc/blocks/pushing.md). Started from the operating point, the plates drifted the ring's frequency through the whole run, and the loop tracked that drift with a phase error of its own: the ss_hot run printed a static phase error of -41.5 ps, of which 26 ps was this tracking error, and its error after a phase step settled 17 ps away from where it had been before (build/runs/loop1_ss_hot against loop2_ss_hot). In the chip the band has run through the search and the preset wait before the loop closes, so the deck starts every plate on an open switch at 0.5 V_MID, where the pumping stops, as the pushing deck does.

Lock is judged by `measure.lock_decision`, which needs one FB edge for each of the 40 REF edges, less than 20 ps peak to peak and at most 100 ps of mean error. Every run prints locked, error_pp_ps, error_mean_ps, vreg_v and f_out_mhz. The in-lock figures (static_phase_error_ps, vcp_offset_mv, ref_spur_dbc and power_mw) are printed only when that run locked, so a run that did not lock leaves those rows without a figure and they fail. tests/cases/loop_unlocked_raw.txt, a reduced run with FB drifting 2 ps a cycle, checks this.

### Method by corner

| Corner | Model settling (cycles) | Transistor run, first 40-cycle window in lock (cycle) | Run (cycles) |
|---|---|---|---|
| tt | 128 | 126 | 168 |
| ss_hot | 151 | 152 | 191 |
| ff_cold | 114 | 114 | 154 |

The model column is from the loop bench at each corner with its own blocks figures, and the transistor column from longer runs (cmp_tt_base, explore_ss_hot, explore_ff_cold below). On one core of a machine whose other cores are busy, the transistor deck costs about 185 s of CPU per simulated µs at tt, 205 s at ss_hot and 260 s at ff_cold. With the blocks figures and the CAL run, and at twice an idle core on a loaded machine, that is about 27 minutes at tt, 34 minutes at ss_hot and 36 minutes at ff_cold.

Every corner runs on transistors (`loop.TWO_RUN` is empty). The two runs of the specification were built and run at ss_hot and ff_cold (runs v4_ss_hot and v4_ff_cold below), and they do not save CPU here. The behavioural settling run still carries the level shifter, the driver, the PFD and the pump at 720 MHz on transistors under the same 28 ps step cap, and it cost 184 s per simulated µs at ss_hot and 255 s at ff_cold, against 205 and 260 s on transistors. The whole bench took 1129 s of CPU at ss_hot and 1308 s at ff_cold with the two runs, against about 1090 and 1130 s with the transistor run. A settling run of more than 200 cycles (`loop.CYCLE_LIMIT`) fails rather than switching method.

### Deck cost

The 28 ps step cap sets the number of time points, with 4.5 to 5 Newton iterations a point and about 70 % of the time in the device loads. Each change below was first tried for 0.5 µs at ff_cold (first 14 cycles after the close) and the promising ones on the whole tt run, where the static phase error over the last 40 cycles must move by less than 1 ps.

| Change | Newton iterations, ff_cold 0.5 µs | Time points | Phase error change in the first 14 cycles | tt static phase error | tt loop CPU |
|---|---|---|---|---|---|
| none | 101,204 | 20,376 | | -4.07 ps | 971 s |
| 40 ps cap | 94,897 | 16,080 | up to 154 ps | | |
| 56 ps cap | 112,503 | 14,745 | up to 313 ps | | |
| 100 ps cap | 123,112 | 14,321 | up to 475 ps | | |
| reltol 2e-3 | 91,014 | 19,103 | up to 7.4 ps | -12.47 ps | 764 s |
| 40 ps cap and reltol 2e-3 | | | | +2.74 ps | 763 s |
| bypass=1 | 66,208 | 18,732 | the divider miscounts, FB runs at 8 to 14 MHz | | |
| loop closed at 60 ns, not 150 ns | | | | -4.11 ps | 849 s |

A larger cap leaves the step to the error control, and ngspice then spends more Newton iterations on each step, so the cost hardly falls while the ring's frequency moves. The static phase error moves by 7 to 8 ps with either a looser reltol or a larger cap, so neither is taken, and the schematic's static phase error is known only to a few picoseconds (far inside its 100 ps limit). With bypass=1 the FB edges came 72 to 122 ns apart. Closing the loop at 60 ns instead of 150 ns moves the tt static phase error by 0.04 ps and saves 13 % of the CPU (the CAL run and the first 90 ns of the main run), so the loop now closes at 60 ns. The tt runs of this table are 4.25 µs after the close on the same design, which differs from the final one.

## Two-run method

`pll.loop` also holds the specification's two runs, for a corner listed in `loop.TWO_RUN`. No corner is listed at present, for the reasons above.

The settling run is the same deck with the ring and the divider replaced by benches/behavioural/ring_model.sp and divider_model.sp, and every other block on transistors. The oscillator model is a phase integrator whose frequency is a straight line through the ring's measured lock point at N = 18 with the ring's measured gain there (lock_vreg_v_n18 and kvco_mhz_per_v_n18 of the blocks bench at that corner), so that the model locks at the transistor ring's own V_REG. The divider is an XSPICE divide-by-18. The run is placed, sized and judged as the transistor run, and it prints no power, because the model's supply current is a resistor.

Ten reference cycles on transistors alone then start in lock. V_REG and V_CP are set by .ic to their values at the end of the settling run, with CAL low and the pump off, so the filter capacitors hold the lock point. A 150 ns run finds an FB edge after 100 ns, and two runs close the loop with that FB edge 500 ps after its REF edge and 500 ps before it. Each run must pair one FB edge with each of its ten REF edges (the count). Half the difference of the two runs' phase errors removes what they share (the static error and any frequency offset of the start), so it starts at 500 ps and must shrink, and V_REG must end higher in the run whose FB was late (the sign of the correction). locked at such a corner is 1 only when the settling run locked and the ten cycles pass.

| Figure (v4 runs, behavioural settling run and transistor ten cycles) | ss_hot | ff_cold |
|---|---|---|
| settling run locked | 0 | 1 |
| error peak to peak, last 40 cycles (ps) | 23.2 | 14.7 |
| mean error (ps) | 23.1 | 15.8 |
| V_CP - V_REF (mV) | | 2.15 |
| reference spur (dBc) | | -77.2 |
| model error (%) | 11.6 | 29.1 |
| ten cycles: FB edges for 10 REF edges | 10 | 10 |
| ten cycles: half the difference of the errors, first and tenth cycle (ps) | 498, 80 | 499, 14 |
| ten cycles: V_REG, late run less early run (mV) | 0.76 | 0.78 |
| CPU of the settling run, all runs (s) | 893, 1129 | 999, 1308 |

The behavioural divider turns CLK into digital events at ngspice's time points, so an FB edge lands up to one time step late. At ss_hot that put 10 to 20 ps outliers into the last window, and the settling run missed lock by 3 ps, where a 229-cycle run of the same deck (new_ss_hot) had locked with 13.7 ps. The ten transistor cycles passed at both corners.

## Model agreement

The specification compares the model with the transistors on the response to a phase step. After the 40-cycle window in lock, every REF edge of the run comes 200 ps later (`loop.STEP_DELAY`; REF is then a piecewise-linear source with the same edges), and the run goes on for the model's settling time from such a step at its own lock point, 77 to 82 cycles. The transistors' response is the PFD's error in each cycle from the first REF edge after the step, paired by count as the PFD pairs them, less the static phase error of the window before the step. The model starts in its own lock, at the V_REG where its band table makes 720 MHz, with its filter and regulator at rest and its first error equal to the transistors' first error after the step. Its own static error (about 1 ps, from the pump's mismatch and the reset width), taken from a run without a step, is removed from its trajectory in the same way. model_error_pct is the RMS of the difference over the compared cycles, in per cent of the RMS of the transistors' response, and step_rms_ps is that RMS.

The step is kept small so that the op-amp stays in its linear range. Each pump pulse puts a spike on V_CP across R1 || R2 whose height grows with the pulse's width up to the node's time constant, and the run prints the largest |V_CP - V_REF| after the step (step_vcp_peak_mv) beside the largest in the window in lock, where the reset pulses alone make it (lock_vcp_peak_mv). Steps of 100 and 200 ps gave responses that, divided by the step, agree within 6.8 % RMS at tt and 6.1 % at ss_hot (build/runs/step100p_CORNER and loop2_CORNER, transistor loop on the extracted cell), which is about what the loop's scatter in lock (1 to 5 ps peak to peak) allows, so the loop is linear to 200 ps at least. The 200 ps step gave 4.4 and 4.6 % of model error at tt and ss_hot, the 100 ps step 7.1 and 7.0 %, with spikes of 36 and 30 mV against 24 and 19 mV. At ff_cold the 100 ps step gave 16.0 % (build/runs/loop3_ff_cold): the loop's scatter in lock is largest there (7 ps peak to peak against a response of 25 ps RMS), and in its first ten cycles the transistor response decays more slowly than the model's, as if the pump delivered less than I_CP times the error for pulses that short. The bench therefore takes 200 ps, which costs 26 more cycles a corner than 100 ps.

The comparison over the acquisition from the preset band stays as the project's own row model_agreement_acquisition (model_error_acquisition_pct), with the same 20 %. It starts the model from the run's own V_REG at the close and its first phase error, pairs the edges by count from the close, and requires the same count of cycle slips on both sides. The first comparisons of the acquisition drive pump pulses of 2 ns and more, after which the op-amp leaves V_CP below V_REF on average, and the fall of CAL leaves it above V_REF for the first periods, so this comparison runs the model with the area run's figures (`loop.large_signal`, doc/blocks/model.md). The area run must have used the loop's band. The same comparison on the small-signal model alone is printed beside it as model_error_acquisition_linear_pct, and the supply-ripple bench prints only that one.

Both comparisons take a band table moved by the ring's offset in pll_core (`loop.ring_offset`, ring_offset_mv). The CAL run before the close holds pll_core in the preset for 110 ns, and its last 40 ns give the ring's frequency and V_REG under its own regulator, with the level shifter, the driver and the divider running as in the chip. With the band plates started at their settled level the offset is 0.2 mV or less (0.23 mV at tt, -0.12 mV at ss_hot). Most of the 1 to 2 mV that the earlier pulse run measured was the plates' drift. step_lock_offset_mv, the transistor loop's V_REG in lock less the model's, is 0.03 mV or less at tt and ss_hot.

The blocks bench still measures the regulator's response to trains of pump pulses (the pulse_rp_ohm figures) for the model's lock time. The loop bench does not, since neither of its comparisons uses it.

## Results

The loop bench in the clean-clone CI run of 47bcc06 ran on the oscillator cell redrawn inside its guard rings (DR21) and re-extracted, with the enable devices of the op-amp, the pass gate and the level shifter (DR22) held on. Its figures are below, with the run of d293831 after them. The preset band and the lock band are unchanged at each corner. The model error on the phase step rose at ss_hot from 6.14 to 9.15 %, within its 20 %, and the reference spur fell at ff_cold from -68.7 to -76.3 dBc.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset band, its frequency at V_MID (MHz) | 2, 709.5 | 0, 727.5 | 5, 688.5 |
| ring offset in pll_core from the CAL run (mV) | 0.21 | -0.16 | 0.58 |
| locked | 1 | 1 | 1 |
| error peak to peak, window in lock (ps) | 4.2 | 2.0 | 5.5 |
| static phase error, signed (ps) | -7.61 | -8.00 | -3.55 |
| V_CP - V_REF (mV) | 2.88 | 3.83 | 2.90 |
| reference spur (dBc) | -61.8 | -59.6 | -76.3 |
| power (mW) | 7.06 | 5.71 | 9.03 |
| V_REG in lock (V) | 1.1769 | 1.1047 | 1.2537 |
| peak phase error in the acquisition (ns), cycle slips | 2.49, 0 | 1.93, 0 | 5.98, 0 |
| largest V_CP - V_REF after the step, in the window before it (mV) | 41.3, 8.0 | 35.3, 10.6 | 44.8, 14.1 |
| transistor response after the step, RMS (ps) | 45.6 | 44.5 | 45.7 |
| model error on the phase step (%) | 4.30 | 9.15 | 8.01 |
| model error on the acquisition (%) | 14.18 | 18.91 | 20.79 |
| CPU of the loop runs, of the bench (s) | 1900, 1994 | 1749, 1832 | 2140, 2242 |

The loop bench in the clean-clone CI run of d293831 (`signoff run signoff/pll.toml`, build/signoff/pll/spec/loop/CORNER) gives the figures below. The oscillator is the extracted cell with its fingers merged and every other block the schematic, and the model is the small-signal model on the same run's block figures. doc/plots/lock_CORNER.png are drawn by `plots.lock` from the raw files of the same runs, from the acquisition to the phase step and its settling.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset band, its frequency at V_MID (MHz) | 2, 710.6 | 0, 729.0 | 5, 688.6 |
| ring offset in pll_core from the CAL run (mV) | 0.25 | -0.13 | 0.57 |
| locked | 1 | 1 | 1 |
| error peak to peak, window in lock (ps) | 4.7 | 2.8 | 4.6 |
| static phase error, signed (ps) | -7.96 | -9.15 | -3.21 |
| V_CP - V_REF (mV) | 2.88 | 3.82 | 2.90 |
| reference spur (dBc) | -59.2 | -60.2 | -68.7 |
| power (mW) | 7.05 | 5.70 | 9.02 |
| V_REG in lock (V) | 1.1760 | 1.1036 | 1.2536 |
| settling and window, after the step (cycles) | 151, 77 | 151, 80 | 169, 76 |
| peak phase error in the acquisition (ns), cycle slips | 2.30, 0 | 1.93, 0 | 5.96, 0 |
| largest V_CP - V_REF after the step, in the window before it (mV) | 40.9, 7.9 | 35.3, 10.1 | 44.3, 14.6 |
| transistor response after the step, RMS (ps) | 45.2 | 44.4 | 45.9 |
| model error on the phase step (%) | 5.41 | 6.14 | 8.35 |
| model error on the acquisition (%) | 14.14 | 18.29 | 20.80 |
| CPU of the loop runs, of the bench (s) | 2252, 2355 | 2131, 2223 | 2638, 2750 |

The CI run of 42cf019, before the pump's dump buffer followed V_REF (DR20), gave a static phase error of -10.16, -15.29 and -5.01 ps, a spur of -61.8, -59.8 and -64.9 dBc and a model error on the step of 4.08, 4.02 and 8.39 %. With the switches' common sources now stepping between V_REF and V_CP, the spur at tt is 2.6 dB higher and the step's model error 1.3 and 2.1 points higher at tt and ss_hot, each still far inside its limit.

The figures further below come from the schematic ring and level shifter with wire estimates, before the cell was drawn.

The loop bench was run at each corner on the design as it stood at the end of the work (`signoff sim signoff/pll.toml loop --corner CORNER --out build/loop/final_CORNER` with PLL_PLOT_DIR=doc/plots). All three runs stopped in the blocks bench before the loop, because `blocks.ring_table` measures every band at V_LOW for 30 ns and the slow bands give too few edges there ("band 2 ring gives 5 rising edges in 30 ns at 0.844 V" at tt, band 1 at 0.800 V at ss_hot, band 5 at 0.886 V at ff_cold). No loop figure comes from those runs.

The figures below are from the same circuits with the blocks script that came before that change, which builds its band table from V_MID and half a band step either side. They are runs of the same command on a copy of the project (final2_tt, final2_ss_hot and final3_ff_cold, schematic, every figure from the transistor loop), and they drew the lock plots of that time. At ss_hot and ff_cold the copy also holds the model module that came before its REACH check, since the present one refuses the narrower table at ff_cold, and model.settling_cycles and model.simulate are the same in both.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Run | final2_tt | final2_ss_hot | final3_ff_cold |
| locked | 1 | 1 | 1 |
| error peak to peak, last 40 cycles (ps) | 5.2 | 1.3 | 5.6 |
| static phase error, signed (ps) | -3.33 | -16.92 | -0.63 |
| V_CP - V_REF (mV) | 2.95 | 4.19 | 2.97 |
| reference spur (dBc) | -67.5 | -65.5 | -59.9 |
| power (mW) | 6.71 | 5.91 | 8.52 |
| f_out (MHz) | 719.999 | 719.998 | 719.998 |
| V_REG in lock (V) | 1.1348 | 1.1567 | 1.2096 |
| band | 2 | 1 | 5 |
| model settling (cycles) | 128 | 152 | 113 |
| run after the close (cycles) | 168 | 192 | 153 |
| simulated time (µs) | 4.277 | 4.863 | 3.903 |
| model error (%) | 24.5 | not printed | 23.9 |
| CPU of the loop runs (s) | 821 | 778 | 767 |
| CPU of the bench (s) | 906 | 834 | 854 |

At ss_hot the phase error passed half a reference period during the acquisition (the REF edge at 0.314 µs has no FB edge within 12.5 ns), so the comparison with the model refuses the run and model_error_pct is not printed there.

CPU time is getrusage of the bench's ngspice runs on one core of a machine whose other cores were busy. At about twice an idle core on a loaded machine, the three runs (2594 s here) need about 79 minutes of CPU together, above the 75 minutes that CI leaves them, and the bench's own guard (120 minutes) and the ngspice time-out stay far above any of them.

## Runs behind the design choices

Each run below is the loop bench (`signoff sim signoff/pll.toml loop --corner CORNER --out build/loop/RUN`) on a copy of the project taken when it was started, schematic. The cmp and explore runs used the loop code that came before this one, with the stop time set by hand.

| Run | Corner and deck | What it gave |
|---|---|---|
| explore_ss_hot | ss_hot, 7 µs after the close | locked; first window in lock ends at cycle 152, peak phase error 11.5 ns at cycle 11, static phase error -17.4 ps, 1365 s of loop CPU |
| explore_ff_cold | ff_cold, 4 µs | locked; first window at cycle 114, static phase error -1.4 ps, spur -61.8 dBc, V_CP offset 0.85 mV, 8.2 mW, 1031 s |
| cmp_tt_base | tt, 4.25 µs, 28 ps cap | static phase error -4.07 ps, first window at cycle 126, 971 s |
| cmp_tt_reltol | tt, 4.25 µs, reltol 2e-3 | -12.47 ps, 764 s |
| cmp_tt_cheap | tt, 4.25 µs, 40 ps cap and reltol 2e-3 | +2.74 ps, 763 s |
| cmp_tt_close60 | tt, 4.25 µs, loop closed at 60 ns | -4.11 ps, 849 s |
| probe decks | the explore_ff_cold deck cut to 0.5 µs, one change each, run by hand | the deck cost table above |
| new2_tt | tt, this code, model length | locked, 168 cycles, static phase error 3.61 ps, model error 16.9 %, 888 s |
| new_ss_hot | ss_hot, two runs, settling run stretched to 229 cycles | settling run locked (13.7 ps p-p), ten cycles passed, 1064 s |
| v4_ss_hot, v4_ff_cold | two runs, model length | the two-run table above |

## Open points

The loop runs are the largest part of the sign-off's CPU (doc/attempts/ci_cpu.md). Every deck change tried so far that saves CPU moves the static phase error by more than 1 ps, the two runs of the specification cost as much as the transistor run here, and the phase step adds a third to each run.

The acquisition comparison missed its 20 % at ff_cold (20.80 %) with the small-signal model, because the first comparisons take the op-amp out of its linear range. The loop bench's area run now carries that response and the fall of CAL into the comparison for 60 to 63 s a corner, against about 470 s for the blocks bench's pulse trains, and the comparison reads 1.57, 12.25 and 8.60 % at tt, ss_hot and ff_cold (doc/attempts/model_agreement.md, attempt 4).

The ring's K_VCO VDD / f is 3.3 at the lock point, against 1.6 in the plan's bandwidth and pushing budgets. The filter was scaled for it, so the bandwidth stays near 1.5 MHz, but the pushing budget (DR6, 2.2 at the worst lock point) does not hold for this ring.

The loop bench lists vcp_offset_mv in as_printed, since a V_CP offset of about 1 mV is far under 60 mV and would otherwise read as a missing unit prefix.

doc/plots/tuning_tt.png is drawn by `make tuning` from the ring bench's band table at V_LOW, V_MID and V_HIGH (tt, extracted oscillator cell, from the log of build/ext2_ring_tt), with the V_REG levels that the preset network set in that run.
