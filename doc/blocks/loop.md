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

I_CP R2 K_VCO / N sets the unity-gain frequency, R2 C2 puts the zero at 0.40 MHz, and C1 = C2 / 50 with R1 puts the ripple pole near 20 MHz, which costs about 2° of margin. The margins below include half a reference period (12.5 ns) of sampling delay and are printed by `python3 -m pll.loop design` (K_VCO at 0.8, 1 and 1.2 times 1416 MHz/V) and `python3 -m pll.loop design 1350`.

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

`pll.loop.run` builds the loop deck around pll_core with the leaf cells from the netlist and spice/pfd.spice, divider.spice, regulator.spice and pll_core.spice. VDD comes from {vdd} through 0.1 Ω, REF from a 50 Ω source with 100 ps edges, every control input from a logic-level source through 1 kΩ, and CLK_OUT drives 1 pF. N is 18, and the band is the one whose measured frequency at V_MID is nearest 720 MHz (band 2 at tt). The loop starts in the regulator's CAL mode, so the operating point is the preset itself (V_REG = V_MID, V_CP near V_REF, the filter capacitors charged), and the ring is started by a 200 ps current pulse at 1 ns. A run that stays in CAL finds the FB edges. The main run then drops CAL and raises PUMP_EN 1 ns before a REF edge that leads an FB edge by 2 ns, and runs 3.6 µs beyond that. Integration is trap with a 28 ps maximum step, and only REF, FB, V_CP, V_REF, V_REG, CLK_OUT and the supply current are saved. The figures are taken over the last 40 reference cycles.

| Figure | tt | ss_hot | Limit |
|---|---|---|---|
| locked | 1 | 0 | 1 |
| error_pp_ps | 4.7 | 47.4 | under 20 |
| static_phase_error_signed_ps | -4.2 | -29.8 | ±100 |
| vcp_offset_mv | 0.66 | 0.41 | 60 |
| ref_spur_dbc | -67.2 | -88.4 | -35 |
| power_mw | 6.46 | 5.71 | 16 (tt) |
| f_out_mhz | 720.0 | 719.96 | |
| preset_band | 2 | 1 | |
| loop_cpu_s | 1782 | 1658 | 1800 |

These figures are from the schematic, made by `signoff run signoff/pll.toml` as .ci/run runs it on a clean clone, with three loop runs and the other benches sharing the machine. `make loop` runs the tt case alone and draws doc/plots/lock_tt.png. The plot in the project was drawn by an earlier `make loop` run of the same deck without the 1 TΩ shunt described below, whose figures agree with the table within 0.7 ps and 0.2 dB. At ss_hot the loop is frequency-locked but still settling at the end of the run, with the phase error varying by 47 ps peak to peak. At ff_cold the main ngspice run passes the runner's 30-minute time-out (1800 s) and is stopped, so nothing is measured there. The deck carries a 1 TΩ shunt on every node (`rshunt`), which the operating point at ff_cold needs: without it ngspice fell back to its transient operating point and started the bias filter from zero, so V_REF read 0.17 V and the ring did not run. An earlier ss_hot run ended 0.1 fs short of the measurement window, because the deck printed its stop time rounded, and the stop time is now rounded before the window is set.

Note that the tt run took 1782 s of CPU with the other corners running beside it, close to the 1800 s time-out of its main ngspice run.

The bench also reports that V_REF steps by -0.5 mV when CAL falls (0.89994 V before, 0.89938 V after, tt). The step comes from the regulator's V_CP switch, whose middle node is tied to V_REF while CAL is low, and it decays with the bias filter's time constant of tens of microseconds. It is too small to matter to the loop.

## Open points

The transistor loop settles within its 3.6 µs only at tt. At ss_hot the pump current is 34 µA and the preset band starts further from 720 MHz, so the acquisition takes longer, and at ff_cold the run does not finish within 30 minutes. A longer run does not fit the 30-minute limit, so the settling run with behavioural oscillator and divider and the ten-cycle transistor run must take its place at those corners.

The ring's K_VCO VDD / f is 3.3 at the lock point, against 1.6 in the plan's bandwidth and pushing budgets. The filter was scaled for it, so the bandwidth stays near 1.5 MHz, but the pushing budget (DR6, 2.2 at the worst lock point) does not hold for this ring.

The model_agreement row is not measured, because the loop bench prints no model_error_pct until the model exists. The loop bench lists vcp_offset_mv in as_printed, since 0.66 mV is far under 60 mV and would otherwise read as a missing unit prefix.

doc/plots/tuning_tt.png is drawn by `make tuning` from the ring bench's band table at V_LOW, V_MID and V_HIGH (tt, schematic), with the V_REG levels that the preset network set in that run.
