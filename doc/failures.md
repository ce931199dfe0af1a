# Design failures

Each design failure met on the way to the first transistor loop is kept here with its cause and its fix.
Every figure is from the schematic with junction areas and estimated wire loads. The block notes under
doc/blocks/ give the run that made each figure.

## Ports changed from the plan

| Block | Change | Reason |
|---|---|---|
| bias, pump | IBUF added (bias sources 10 µA from the beta multiplier into the pump) | the beta multiplier biases the pump's cascodes and its dump buffer, which had no other way in |
| pfd | EN added after FB | EN low holds both flops in reset, so UP and DN stay low and the pump dumps both currents (PUMP_EN), with no gate in the pump's switching path |
| loop_filter | VSS added | the body terminal of res_high_po must be tied to the substrate |
| pump, pll_core | T0 to T4 appended to the pump, wired to TRIM0 to TRIM4 appended to pll_core | pll_ctrl sets I_CP in 1/32 steps from the band search's result, so that the bandwidth at N = 18 stays near that at N = 14 |

## Bias

| Failure | Cause | Fix |
|---|---|---|
| IREF 5.8 µA with 0.6 V across R_SET | the standard PMOS diode at L = 4 µm needs a V_SG of 1.2 V | pfet_01v8_lvt diode and mirror |
| V_REF 2.7 % off at the end of BIAS (tt) | standard-threshold bypass switches barely conduct at mid-rail | lvt bypass switches, fast divider cut from 8.7 to 6.3 kΩ |
| V_REF 1.1 % off at ss_hot, 1.9 % at ss and -40 °C | 4 µm lvt bypass switches still weak at ss | bypass PMOS widened to 10 µm, NMOS to 2 µm |
| V_REF 37 mV high at ff and 105 °C, 1.5 µA drawn with EN low | subthreshold leakage of 0.15 µm PMOS switches into the fast divider | PMOS switches and logic at L = 0.25 µm |
| V_REF ratio 0.50021 at tt | unequal on-resistance of the divider switches | both switches at 100 Ω |
| supply current and IBUF unreliable in the bench | single time points read during trapezoidal ringing on the IBUF node | supply current averaged over 0.2 µs |

## Charge pump

| Failure | Cause | Fix |
|---|---|---|
| I_CP 37.0 µA where 4 × IREF was 40.7 µA (tt) | the plain IREF diode sat at 0.67 V of V_DS against sinks at 0.14 V | cascode in the reference branch at the sinks' density |
| sinks at 0.14 V and sources at 0.41 V of drain voltage | weak diodes for the cascode gates | NMOS diode 0.7/2, PMOS diode 2/1 |
| UP/DN mismatch 2.7 % at ff, 1.89 V, 105 °C | the lvt PMOS mirror left its input cascode 0.11 V of V_SD, and DIBL set the source units 66 mV apart | standard-threshold main PMOS devices |
| a 40 µA step moved the dump node by 48 mV, still 15 mV off 30 ns later (tt) | a 10 µA tail slewing 1.25 pF of Miller capacitance into a 48 µm output gate | 20 µA tail, 0.5 pF with 5 kΩ, output device at L = 0.5 µm, 2 pF on the dump node |
| transient stopped at 100 ns with a time step too small | ngspice's default maximum step against the 25 ns pulse train | maximum step of 200 ps in the testbench |
| trim groups as single devices gave 6.6 (one 16 µm device) and 12.3 (sixteen 1 µm fingers) times the current of the 1 µm unit, where 16 was meant (scratch operating point, tt) | the kit's threshold depends on the total width and on nf | each group is the unit repeated by m, with mult for its mismatch |
| I_CP down grows faster than T at high codes, largest step 3.171, 3.141 and 3.240 % of the T = 32 current at tt, ss_hot and ff_cold against 3.125 % (blocks runs /work/runs/pump/blocks_CORNER) | XMN1's drain sits 5 to 8 mV below the sink units', and at T = 47 both come within 11 to 34 mV of V_DSAT under the fixed cascode bias, so the sinks gain on the reference. The trim's reference itself steps at most 3.1246 % | open. A weaker cascode bias diode XMN14 met the step at ff_cold only at 0.42/3, which put XMN7 in triode at ss_hot with V_CP at 0.6 V |
| dr3_vref_ripple 2.01 to 2.13 mV/V against 2 mV/V (bias bench, tt to ff_cold) with a dump buffer input pair of 48/1 for a lower offset | the gate-drain overlap of the V_REF input couples the buffer's first-stage output, which follows VDD, into V_REF's 15 pF | input pair 16/1 with a 14/1 load mirror, 1.30 to 1.34 mV/V, offset sigma 2.74 mV against 5.24 mV first (attempt 5 of doc/attempts/spe_mismatch.md) |

## Op-amp and regulator

| Failure | Cause | Fix |
|---|---|---|
| first stage gain of 6 dB | folding sinks in triode with the fold node at 0.15 V | cascode gates 0.3 V above the sink gates, wider input pair, lower branch current |
| output common mode 0.63 V, Bazes stage unbalanced | first-stage loads at L = 0.3 µm needed 1.2 V of gate drive | loads at L = 0.15 µm, common mode 0.85 V |
| regulation loop crossing at 107 to 165 MHz with 4 to 13° of margin | the pass device adds a gain of about 3 into the ring load, with 10 pF of C_C and the gate as the only low pole | output stage current halved, C_C doubled to 20 pF, 20 pF on V_REG, R_C zero placed on the V_REG pole |
| rejection limited at 5 MHz | a pass device at L = 0.35 µm has gm/gds near 7 | L = 0.85 µm, gm/gds about 20 |
| preset time constant about 4.5 µs | minimum-size V_CP switches put about 40 kΩ in series with C2 | switches of 10 µm and 20 µm |
| pass device gave half the expected current | the model bin follows the finger width, and one 100 µm finger falls in another bin | pass device drawn as fingers of 10 µm |
| open-loop regulator transient aborted | the testbench's loop-break elements let V_CP drift | the testbench closes those loops with alter before the transient |

A constant-gm reference for the op-amp's first stage was tried to flatten the regulation bandwidth over
temperature. It narrowed the unity-gain spread from 3.4 to 2.7 but lost 1 dB of rejection at ss_hot, so it
was not kept.

## Ring, level shifter and driver

| Failure | Cause | Fix |
|---|---|---|
| no band-switch width met a span of 2.6 at ff_cold and steps of 25 % at ss_hot (best 27 %) | the MIM corner moves a unit's share of the node capacitance by ±9 % between corners | narrow switches (2 µm a unit), whose resistance evens out the steps |
| band 0 at 1.5 GHz at V_MID, targets in bands 5 to 7 | no fixed node capacitance | 83 fF fixed MIM on every node |
| level shifter duty 41 % at 960 MHz | an lvt PMOS in the self-biased inverter had twice the NMOS overdrive at the trip point | regular-threshold devices on both sides |
| ring bench divided by zero at ss_hot, band 7, V_LOW | a fixed window held only one period of 107 MHz | at least two periods, with a longer run when the second edge is missing |

## TSPC flop, PFD and divider

| Failure | Cause | Fix |
|---|---|---|
| QB dipped to 0.71 V at ss_hot with D held low across an edge | equal stacks in the middle and output stages | middle stack widened to 1.5 µm, output stack narrowed (dip now to 1.13 V) |
| PFD reset pulse 875 ps at ss_hot | reset taken from the buffered outputs through five gates, and a minimum reset PMOS | reset from the flop outputs through one AOI21 and a driver, with a foot NMOS in the output stack (323 ps) |
| UP 7 ps wider than DN for equal leads and lags at ss_hot | a single NMOS stack in the reset gate | stack repeated in mirrored order (below 0.1 ps) |
| spe_mismatch rose from 17.63 to 18.87 ps (tt, sample 6) with the PFD's flops and first output stages at twice the width | the wider devices cut the PFD's part of the error from 9.7 to 3.7 ps RMS, but samples 6 and 10 are set by the offset of the pump's dump buffer, which the PFD's part had partly cancelled | not kept then, and kept in attempt 5 of doc/attempts/spe_mismatch.md together with a dump buffer of lower offset (at most 12.36 ps) |
| divider testbench had not finished after ten minutes | five dividers simulated at once for 230 ns | one divider, moduli changed by alter, 20 ps step |

## Loop bring-up

The loop was first closed on behavioural blocks (benches/behavioural/) and the blocks were then swapped for
transistors one at a time, each stage locking at tt. doc/blocks/loop.md gives the figures of each stage.

| Stage | Failure | Cause | Fix |
|---|---|---|---|
| behavioural | the PFD model never produced UP, so the loop ran open | the model's reset gate took EN with the wrong polarity | the gate takes the inverse of EN |
| behavioural | the operating point did not converge | the VCO model's phase integrator has no dc solution | .ic sets the phase to zero |
| design | the first filter (R2 4 kΩ, C2 100 pF) gave too wide a loop | it was sized for K_VCO VDD / f = 1.6, and the ring measures 3.3 at the lock point | R2 2 kΩ and C2 200 pF from the measured K_VCO of band 2 |
| ring swap | the loop settled with FB 20 ps early, against 1 ps with the behavioural ring | not isolated | none; the transistor loop settles within 10 ps |
| transistor loop | the operating point failed, and the transient fallback ran over 10 minutes for 30 ns | an .ic on a ring node | .nodeset on that node, and a 200 ps current pulse into it at 1 ns from the testbench to start the ring |
| transistor loop | the initial phase error came out 4.4 ns instead of 2 ns | without a start pulse the ring starts from numerical noise, at a different time in the preset run and the main run | the start pulse makes the start time repeatable |
| transistor loop | the loop started with FB 23 ns early instead of 2 ns late | REF was placed against the first FB edge 3 ns after the close, but the PFD compares every edge after the close | the loop closes 1 ns before a REF edge that leads an FB edge by 2 ns |

## Supply rejection and V_REF (DR10, DR11, DR15)

The attempts on V_REG's rejection of VDD ripple are from a scratch AC deck with the regulator bench's fitted ring loads, which is not kept. Figures are at tt, ss_hot and ff_cold unless marked, and the margin is at light load. The final design is checked with the regulator bench (`signoff sim signoff/pll.toml regulator --corner X`).

| Attempt | Figure | Cause | Kept |
|---|---|---|---|
| baseline after the DR11 and DR15 fixes | -41.3, -41.1 and -38.5 dB at 0.1, 1 and 5 MHz at tt, -37.3 dB at 5 MHz at ss_hot | the op-amp's open-loop output moved -0.85 V/V against VDD, which set a flat floor of about 1/A0 | no |
| C_C of 10 pF | -39.9 dB at 5 MHz at tt, 41.5° and 39.2° of margin at tt and ff_cold | the low-frequency floor does not depend on the bandwidth | no |
| pass device L = 1.2 µm, W = 480 µm alone | -39.3, -38.6 and -40.0 dB at 5 MHz | still the low-frequency floor | later, narrower |
| second-stage tails three times wider | open-loop output -1.37 V/V at tt | more second-stage gain on the first stage's common mode | no |
| folding sinks on the common-mode node, loads on a fixed bias | -43.7 dB at 100 kHz at tt, -35.3 dB at 5 MHz at ss_hot | the output overshot VDD (+2.8 V/V) | no |
| loads and sinks both on the common-mode node | -55.9, -55.7 and -60.5 dB at 100 kHz, -36.1 dB at 5 MHz at ss_hot | unity gain of the op-amp fell to 13 MHz | yes |
| as above with the second stage twice as wide | -42.6 dB at 5 MHz at ss_hot, 46.8° at ff_cold | the regulation bandwidth spread three times over the corners | no |
| R_C changed (l = 4.5 and 8 µm) | 47.4° and 42.1° at ff_cold | R_C moves the crossover | no |
| second-stage inputs at L = 0.3 and 0.35 µm | -45.7 dB at 100 kHz at tt | gain lost | no |
| second stage 1.6 times wider | -40.5 dB at 5 MHz at ss_hot, 55.4° at ff_cold | too little gain at 5 MHz | with the pass device below |
| second stage twice as wide, pass device W = 480 µm, with C_DEC of 30 or 40 pF, with R_C of 9 or 12 kΩ | -45.5 dB at ss_hot, 30° to 41.9° at ff_cold | larger gate capacitance, the V_REG pole below the zero | no |
| second stage 2.4 times wider | 38.6° at ff_cold | too much bandwidth at ff | no |
| second stage 1.6 or 1.3 times wider with pass device W = 480 µm | -43.5 and -41.5 dB at ss_hot, 49.1° and 48.1° at ff_cold | gate capacitance, too little gain | no |
| second stage 1.6 times wider, pass device W = 400 µm, L = 1.2 µm | -46.5, -43.2 and -50.8 dB at 5 MHz, 56.6°, 58.3° and 51.5° | | final |
| lvt NMOS in the second stage, in full, at 0.625 or 0.75 times | 35° to 48.4° at ff_cold, -42.1 dB at 5 MHz at ss_hot | more current at every corner | no |
| lvt tail or a PMOS tail twice as wide in the second stage | no change, or -51 dB at 100 kHz at tt | | no |

| Failure | Cause | Fix |
|---|---|---|
| V_REF moved 2.79 mV/V at ss_hot once the regulator and pump loaded it | the V_CP switch's middle node was tied to V_REF beside PMOS drains in an n-well at VDD, and the op-amp input pair's n-well sat at VDD | the V_CP switch is one lvt transmission gate with no tie to V_REF, and the input pair's well is on its tail: 0.86 mV/V |
| V_REG 19 mV short at ss_hot at the end of PRESET | the preset network's 4 kΩ leg and C2 = 200 pF gave a 2.2 µs time constant | 1.5 kΩ leg with lvt switches (0.97 µs at ss_hot), and the fast V_REF divider cut from 6.3 to 4.2 kΩ |
| the bias bench hid the fast divider's settling | it started warm, with EN already high | the start-up transient begins with EN low |

## Loop model and controller

| Failure | Cause | Fix |
|---|---|---|
| model too slow for the logic bench, 55 ms a reference cycle | SciPy's matrix exponential on every cycle | closed-form integrals over the filter's eigenvalues, 0.25 ms a cycle, checked against a fine-step integration |
| ss_hot N = 15 locked in band 1 where the model's rule chooses band 2, and keeping the slower band on a tie broke ff_cold N = 16 | both counts carry one count of rounding, so near-ties fall either way | the controller keeps the faster band on a tie, as the model does; the near-ties are listed in doc/blocks/digital.md |
| the cocotb FB driver crashed | a zero-length wait for an FB edge falling exactly on a REF edge | the driver waits at least 1 ps |
| reset_mid_sequence never reached REACH at ff_cold N = 15 | band 7 sat at 64.5 counts, so REACH depended on FB's phase | the case starts at N = 14, and REACH is taken only outside 63 to 65 counts |
| a band that cannot lock cycled between PRESET and LOCKING with no flag | no limit on failed lock attempts | FAULT_NOLOCK after the fourth failed attempt |
| the lock time of the blocks bench failed at ff_cold N = 14 | its band table spanned only half a band step around V_MID, while REACH closes the loop from V_LOW | the blocks bench's table holds ring runs at the measured V_LOW and V_HIGH presets |
| bandwidth at N = 18 9.7 % below N = 14 at ss_hot (DR1), and -8.6 % at tt when the controller keeps band 3 for N = 14 | K_VCO / f at a lock point follows the kept band's count at V_MID and the band's own K_VCO / f, which is 10 % lower in band 0 than in band 3, and 720 / 560 = 1.286 does not match the band steps of 1.10 to 1.22 | none kept after three attempts; a pump current trimmed in 1/32 steps from the kept band and its count holds -2.3 to +1.2 % in the model (doc/attempts/dr1_bandwidth.md) |

## Pump bench and pushing bench

| Failure | Cause | Fix |
|---|---|---|
| V_REG saturated at 1.69 V with the ring at 1088 MHz | the operating point returned V_REF = 0.334 V, so the filter started wrongly charged | V_REF is taken from a 20 ps transient with the initial conditions in place |
| tt sample 2 ran with V_REF at 0.017 V | the operating point failed with the whole divider in the deck, and ngspice's fallback left the bias filter empty | the divider is replaced by its 22 fF clock load, and the bench checks V_REF at the start |
| the net charge scattered 0.05 to 0.77 fC from cycle to cycle | the step error control at a 30 ps step cap | trtol = 1 |
| the first microsecond of the pushing bench moved the frequency by 0.07 % | V_CP started at VDD/2, 0.5 to 2 mV from where the op-amp holds it, and the R2 C2 tail followed | a short run without ripple finds V_CP first |
| per-cycle fits of the pad frequency scattered | the divider puts a pattern on the pad that repeats every N cycles | the frequency is taken over runs of N cycles |
| a pushing run spent over 10 minutes of CPU on a failed operating point | a netlist it included changed between two of its simulations | each run copies the netlists that it includes into its own folder |
| a straight drift line got the 1 MHz figure wrong by 1.5 to 3 times | the drift is curved over a whole ripple period | second-order drift in the fit |
| the whole divider in the pump bench failed the operating point in tt samples 1, 2 and 4 | the level shifter holds CLK at its trip point in the operating point, between the prescaler flops' states | the 22 fF clock load stays in the pump bench |
| pushing_pad 0.0532 %/% at ss_hot and 5 MHz (0.0517 with the whole divider) | the driver's two rising stages on raw VDD added 0.0177 %/% of delay modulation to the level shifter's 0.0169 and the ring's 0.0175, all within 20° of each other in phase | lvt NMOS in every driver stage, a first stage of 2/5 µm and a taper of 2.8, last PMOS 108 µm: 0.0479 %/% (doc/attempts/pushing_pad.md) |
| a three-stage driver left pushing_pad at 0.0511 %/% | the level shifter's falling edge is modulated as much as its rising one, and the chain still had two rising stages on the pad's rising path | not kept |
| a driver skewed towards the rising edge met pushing_pad (0.0444 %/%) but its falling edges gave 0.0519 %/% and a duty of 59 to 63 % at ss_hot | the skew moved the delay from the rising path to the falling one | not kept |

## Oscillator cell and layout

| Failure | Cause | Fix |
|---|---|---|
| the vco bench spent over 15 minutes in ngspice's fallback operating point at tt and ff_cold | the divider's TSPC flops, which load OUT as in pll_core, leave the operating point unsolvable | the vco and output benches start from zero with n1 held low (uic) |
| the output bench found no third edge for band 7 at V_LOW at ss_hot | the 60 ns run held only two periods at 100 MHz after the 40 ns of level-shifter settling | the slowest point runs 75 ns |
| the resistor of the level shifter failed LVS by 1.1 % | twelve 22.5 µm snake segments extract as 267.3 µm against 270 µm | 22.75 µm segments, which extract as 270.3 µm |
| six logic cases failed on the band tables of the extracted cell | the cases held facts of the old tables (REACH at ff_cold for N = 14, band 7 searched at N = 15), and tt at N = 14 became a true tie between bands 3 and 4 | REACH cases on a scaled table, reach_ff_cold_560 takes REACH from the table, a band tied within one count is accepted |
| the ring bench on the extracted cell gave no figures at ss and -40 °C | band 7 at V_LOW (56.6 MHz) held one edge in the first window, and signoff voids a run on a failed measure that the deck's retry expects | first_rise and second_rise in the bench's may_fail, and the deck quits with an error when a band never gives two edges |

## Crossings

The crossing runs of `make crossings` (doc/crossings.md, benches/crossings.toml): ss at -40 °C (ss_cold), ff at 105 °C and 1.71 V (ff_hot), ss with low resistors and capacitors (ss_lowrc) and ff with high ones (ff_highrc). Each run folder is build/crossings/BENCH_CROSSING of the run that doc/crossings.md names.

### Rows of the configuration missed at a crossing

| Failure | Run | Cause | Fix |
|---|---|---|---|
| V_REG rejects VDD ripple by only 40.4 dB at 5 MHz at ss_cold and 39.8 dB at ff_hot (dr10_rejection, 42 dB) | regulator_ss_cold, regulator_ff_hot (schematic) | Both crossings run at 1.71 V. At ss_cold the op-amp's unity gain falls to 11.0 MHz (opamp_ss_cold), so it has little gain left at 5 MHz. At ff_hot its DC gain falls to 39.5 dB and its offset rises to 17.3 mV (opamp_ff_hot), the regulator's V_CP offset in CAL is -15.2 mV and V_MID sits 1.7 % low (vreg_mid_ratio 0.639). Both passive crossings meet the row (-45.4 dB). | Not changed. A bias that holds the op-amp's output-stage current over temperature and supply is the next change (doc/blocks/regulator.md). The miss stands. |
| Largest band step 26.6 % at ss_cold (dr4_band_step, 25 %) | ring_ss_cold (extracted vco) | The step from band 0 to band 1 is the largest, and with high capacitors and slow transistors the first band capacitor weighs most against the bare ring. | Not changed. The ring needs a finer top step (a smaller first capacitor or a fourth band bit). The miss stands. |
| Band span 2.435 at ff_hot and 2.577 at ss_lowrc (dr4_band_span, 2.6) | ring_ff_hot, ring_ss_lowrc (extracted vco) | Both crossings have low capacitors at 105 °C. The MIM band capacitors are then the smallest share of the stage load, so band 7 runs relatively fast. ff_cold, also with low capacitors, gives 2.622 in CI. | Not changed. By a first-order estimate (not run), about 12 % more band capacitance would restore the span, but it would widen the step that already misses at ss_cold, so it must come with the finer top step. The miss stands. |
| Model bandwidth at N = 18 5.69 % below N = 14 at ss_cold (dr1_bandwidth_spread_low, -5 %) | blocks_ss_cold (model, on 924fdf2) | As at ss_hot: N = 14 locks in band 1 and N = 18 in band 0. | Not changed. The attempts in doc/attempts/dr1_bandwidth.md apply. ss_lowrc (+1.6 %) and ff_highrc (+3.5 %) meet the row. |
| The clock at the pad moves 0.0505 %/% at 5 MHz at ss_lowrc on the new pad driver (pushing_pad, 0.05), N = 18, and moved 0.0537 %/% there with the former driver | pushing_ss_lowrc on 3412586 (5 MHz only), and its first run on 11ee58d (extracted vco, whole divider) | The level shifter and driver on raw VDD add their delay modulation to the ring's own 0.0228 %/%. The new driver (c8e9dd3) takes 0.003 %/% off there, which is not enough. ff_hot gives 0.0459 %/% on the new driver. | Not changed. The row is met at the sign-off corners and missed at this crossing, so it goes in pending as a crossing row. |

The stretch row supply_jitter (60 ps) is missed at ss_cold with 128.8 ps peak to peak (blocks_ss_cold, model). The poor rejection at 5 MHz there is the likely cause, and the row gates nothing.

### Plan targets missed at a crossing

| Failure | Run | Cause | Fix |
|---|---|---|---|
| I_CP R2 falls 20.4 % at ss_cold against the plan's 18 % (icp_r2_spread, re-measured) | bias_ss_cold, chargepump_ss_cold (schematic) | The voltage across R_SET (rset_drop_v) is 0.828 V against 1.038 V at tt (-20.2 %), because V_SG of the lvt diode is largest at ss, -40 °C and 1.71 V. I_CP / IREF is 3.986 against 3.995 at tt. R2 and R_SET are both res_high_po, so their corner cancels. At the other crossings the drop stays within -6.8 % (ss_lowrc) and +8.3 % (ff_highrc). The model's bandwidth at ss_cold is still 1.52 to 1.81 MHz, because K_VCO is higher there. | Not changed. Forcing a fraction of V_REF (VDD/2) across R_SET with a small amplifier would remove V_SG from IREF and leave only the supply's ±5 %. |
| Pump supply current 215.8 µA at ff_hot and 232.6 µA at ss_lowrc against about 200 µA (pump_power, re-measured) | chargepump_ff_hot, chargepump_ss_lowrc (schematic) | The figure at ff_hot is the same 215.8 µA as the earlier run in doc/blocks/pump.md, so the grown mirror units did not change it. IBUF from the beta multiplier rises to 14.3 µA at ff_hot and 16.3 µA at ss_lowrc (9.9 µA at tt), and the cascodes and dump buffer run from IBUF. | Not changed. Biasing them from IREF, which rises 15 % at most at the crossings, would tie the current to I_CP (not run). The power row is judged at tt only (7.0 mW of 16 mW in CI), and 33 µA more at 1.71 V costs 0.06 mW. |
| Regulation bandwidth 13.0 MHz at ss_cold, 14.4 MHz at ff_hot and 18.8 MHz at ss_lowrc against 20 MHz (regulator_bandwidth) | regulator_* (schematic) | The op-amp's unity gain into R_C, C_C and the gate is 11.0, 20.1 and 20.6 MHz there (opamp bench). | Not changed. Same cause and next change as the rejection miss. |
| Regulation margin 54.7° at ss_lowrc and at ff_highrc against the plan's 55° (regulator_margin) | regulator_ss_lowrc, regulator_ff_highrc (schematic) | Light load, as at ff_cold (54.2°). The specification's 50° holds. | Not changed. |
| Op-amp DC gain 39.5 dB at ff_hot against 45 dB, and unity gain 11.0, 20.1 and 20.6 MHz at ss_cold, ff_hot and ss_lowrc against 50 MHz | opamp_* (schematic) | The self-biased output stage loses current and gain at 1.71 V. | Not changed. See the rejection miss. |
| PFD reset pulse 334.6 ps at ss_cold and 323.4 ps at ss_lowrc against about 250 ps (pfd_reset_width) | pfd_ss_cold, pfd_ss_lowrc (schematic) | Slow transistors in the reset delay, as at ss_hot (315.5 ps in CI). | Not changed. No row bounds the reset width. |
| Op-amp random jitter 9.1 ps at ss_cold and 7.2 ps at ss_lowrc against the 6 ps share (opamp_noise_share) | blocks_ss_cold, blocks_ss_lowrc (model, noise estimate before 4b49d5d) | As at ss_hot. The totals are 10.1 and 8.3 ps against 15 ps. | Not changed. |

### Benches that failed at a crossing

| Failure | Run | Cause | Fix |
|---|---|---|---|
| vco_output at ss_cold gives no figure ("the measure rise_a, fall_a, rise_b, supply found nothing") | vco_output_ss_cold (extracted vco) | At the bench's slowest point (band 7 at V_LOW, 0.804 V from a source) the ring itself stops: its output rout swings for about 20 ns after the start and then rests at 0.80 V, so CLK rests at 0.43 to 0.45 V. The ring bench, which supplies the cell through the regulator at the same preset, reads 56.6 MHz there. The lock points at ss_cold are band 2 (N = 14) and band 0 (N = 18), far above that point, and a stopped FB raises FAULT_NOFB. | Not changed. The ring's loop gain with band 7 at 0.80 V at ss and -40 °C is marginal; the point stands as a bench miss, listed in signoff/pending. |
| pump at ss_cold stops with "V_CP - V_REF moves from -2.99 to -1.50 mV inside the window" | pump_ss_cold | The regulator and op-amp are slowest at ss_cold (13 MHz loop, 11 MHz op-amp), and V_CP is still settling in the measured window. The bench refuses the run as it should. | More settling cycles before the window at slow corners (SETTLE_CYCLES in pll/pumpbench.py). |
| pushing at ss_cold stops with "N = 14 runs at 708.3 MHz, more than 2 % from 560 MHz; N = 18 runs at 808.8 MHz" at 100 kHz | pushing_ss_cold (ss_cold_ripple_hz_100000.0) | The short hold run that finds V_CP gives 0.749 V at N = 14, 106 mV below V_REF, so the op-amp has not settled within it at ss_cold, and V_REG then sits at 1.266 V instead of 1.162 V. The run was stopped after that point (exit 143), because the other ripple points start from the same hold run. | Lengthen the hold run at slow corners, or refuse a hold run whose V_CP still moves, in pll/pushing.py. |
| blocks at ss_cold stopped with "band 5 ring gives 5 rising edges in 80 ns at 0.802 V" | blocks_ss_cold, first run | The V_LOW ring run for the model's band table stopped at 80 ns, and bands 5 to 7 run at 57 to 71 MHz at V_LOW there. | Fixed on main by 924fdf2 (130 ns). The run on it ends cleanly. |
| blocks at ff_hot stops in its noise stage, first with "the supply noise bench holds V_REG at 1.0866 V, not 1.1012 V" and, with a servo gain of 100 that was tried and reverted (3412586), with "holds V_REG at 2.1307 V, not 1.1012 V" | blocks_ff_hot, first run on 11ee58d and the record's run on 3412586 | With the servo gain of one, V_REG was held off the lock point by the op-amp's offset, 14.6 mV at ff_hot. With main's servo gain of 100 (pll/noise.py, supply_deck) the operating point of the deck lands at V_REG = 2.13 V, above the 1.71 V supply, so that servo does not hold at ff_hot. A trial of the same gain in a scratch copy gave the same 2.1307 V. The model figures printed before the noise stage on 3412586 include phase_margin_deg = 55.0 and bandwidth_spread_pct = -0.77. | The gain of one was restored, because the gain of 100 also gave a false operating point at tt (2.14 V). A starting point for the .op near the lock point is the next change; the miss stands. |
| blocks at ff_highrc timed out after 20 minutes | blocks_ff_highrc, first run | The machine was loaded (load 11 on 8 cores), and the run had 681 s of CPU in 20 minutes. | patience = 2 in benches/crossings.toml. The repeated run ended cleanly in 17.4 minutes. |

## Sign-off CPU and the phase step

| Failure | Run | Cause | Fix |
|---|---|---|---|
| the loop's static phase error at ss_hot read -41.5 ps and drifted by 2 ps over the 40-cycle window, and after a 200 ps REF phase step the error settled 17 ps from where it had been before the step, so the model missed by 24.8 % | loop1_ss_hot (extracted vco) | the deck started the band capacitors on open switches (every unit in band 0) from the operating point, and the switches pumped the plates up for microseconds, so the ring drifted and the loop tracked the drift with a phase error of its own (about 0.1 mV/µs of V_REG, 17 ps at 34 µA and 227 pF) | the plates start at 0.5 V_MID, where the pumping stops, as in the pushing bench: static phase error -15.2 ps, model error 4.6 % with the same step (loop2_ss_hot) |
| the ring's offset in pll_core from the ring bench read 0.9 to 2.4 mV | the pulse runs of the blocks bench, loop1_CORNER | the same plate drift during the 1.4 µs pulse run and the CAL run | with the plates started at their level the CAL run reads 0.23 mV at tt and -0.12 mV at ss_hot, and the loop bench takes the offset from its own CAL run |
| the regulator bench took 391 s of CPU at tt, three quarters of it for a 600 ns transient that feeds no row | reg_whole | the ring copy of the cal-release transient sat in the same deck as the preset and ac copies, so every transient evaluated every copy | the cal release is its own deck, regulator_release (90 and 37 s, reg_split and reg_release) |

## Acquisition comparison (attempt 4)

| Failure | Run | Cause | Fix |
|---|---|---|---|
| the area run's first comparison, late by 0.5 ns, read -40.4 mV ns at ss_hot against -7.4 mV ns at 1 ns | area4_ss_hot (/work/runs/acq), three periods in phase after the close | the fall of CAL leaves V_CP above its rest for two to three periods, and the period before the first comparison, which gives the rest, still held 0.5 mV of it | six periods in phase after the close: -3.6 mV ns (area5_ss_hot) |
| the release area read 1 % high (2.2 mV ns on a test decay of 120 mV ns) | tests/test_blocks.py, release area of a known decay | its window's start is fixed at the fall of CAL and only its end is averaged over the ring's ripple, so the window is half a ring period shorter on average, while the rest was taken over its full length | the rest is taken over the shorter length (`blocks.release_area`) |

## Frequency monitor (DR18)

| Failure | Cause | Fix |
|---|---|---|
| MON_FLAG stayed 0 for a clock far off frequency, and the monitor bench could show a flag only with FB 1.4 % fast | windows ran only in LOCKED and were dropped on leaving it, while an integer-N loop in lock counts exactly 1024, so any clock wrong enough to matter dropped LOCKED first | windows run from CLOSE on in every state and are dropped only by an accepted DIV write, ENABLE low or reset, and a handshake that stalls for 64 REF cycles sets MON_FLAG with MON_COUNT at 0 (monitor bench cases off_frequency, stopped_in_lock, stopped_from_start and lock_lost) |

## Dump branch (DR20)

| Failure | Run | Cause | Fix |
|---|---|---|---|
| the pump's dump branch did not return to V_REF, and dr2_vref_move read 0 mV at every corner by construction | chargepump bench on 83b4864 (build/cp_main_tt) | the dump buffer's input was VCP, and the pump's VREF port reached only a wire estimate, so the dump node followed V_CP's steps in acquisition and no pump device touched V_REF | the buffer's input on VREF: the dump node sits -1.85 to +2.41 mV from V_REF at tt, ss_hot and ff_cold (rows dr20_dump_offset_high and dr20_dump_offset_low), and dr2_vref_move reads 0.014 to 0.030 mV (build/cp_CORNER on d050419). The static phase error of each pump sample moved by -1.00 ps per mV of its V_CP offset, because the switches' common sources now step by the op-amp's offset (doc/blocks/pump.md) |

## Band choice (DR19)

| Failure | Run | Cause | Fix |
|---|---|---|---|
| the blocks bench judged DR1 at tt with band 4 for N = 14 (+3.4 %), where pll_ctrl keeps band 3 unless band 3 counts 69 and band 4 counts 60 (-8.64 % with band 3) | blocks bench of the clean-clone CI run of 42cf019 (model) | model.select_band compared continuous frequencies at V_MID with a strict less-than, while pll_ctrl compares integer window counts, each the floor or ceiling of the ideal count with FB's phase | model.search applies pll_ctrl's rule to integer counts, select_band returns every band it can keep over the floor and ceiling of each window, and the blocks and margins benches judge the worst band; tests/test_band_search.py checks the model against pll_ctrl in Icarus on every committed band table (build/blocks_tt on cdc81b9: -8.64 % at band 3) |
| the clean-clone CI run of f3af015 ended SIGNOFF FAIL: dr1_bandwidth_spread_high, -9.61 % at ss_hot against at most 5, was judged to pass only by its sign | landed CI of f3af015 (blocks bench, model) | the dr1 rows moved to blocks.bandwidth_spread_low_pct and _high_pct, while the blocks bench's as_printed still named the old bandwidth_spread_pct; the spread is signed on purpose (N = 18 against N = 14), and the low row judges the same -9.61 % | as_printed names bandwidth_spread_high_pct; dr1_bandwidth_spread_low stays pending |

## Pump trim (DR1)

| Failure | Run | Cause | Fix |
|---|---|---|---|
| the monitor bench failed off_frequency with FB at 0.7 of REF once TRIM was added, with two reads 1024 + 8 cycles apart | first monitor bench run on the RTL with TRIM (RTL simulation, its folder later reused) | the bench allowed 1024 + 5 to 7 cycles between reads, which holds with FB near REF only. The acknowledge falls three FB edges after the request, up to 4.3 REF cycles at 0.7 of REF, and TRIM's 16 cycles moved the window's phase against FB onto that case | the bound is 4 + floor(3 T_FB / T_REF) cycles at most, never below 7, and the timing table gives 5 to 7 for FB near REF. The rerun (/work/runs/logic/trim_monitor) passed all 17 cases, with reads 1029 to 1032 cycles apart |

## Supply jitter

| Failure | Run | Cause | Fix |
|---|---|---|---|
| the model's supply jitter at 1 MHz read about half of the transistor loop's (22.6 ps p-p at N = 18 against a 49.0 ps tone at the pad, 20 mV at tt) | supply_ripple_tt (extracted vco), blocks_tt | the estimate held V_REG, the level shifter and the driver only, and left out the divider's delay on raw VDD (-442 ps/V), which the loop passes to the pad inside its bandwidth, and the PFD's unequal delays from REF and FB (-130 ps/V) | both paths and the pump's current difference (-1.2 ps/V) measured in the blocks bench's noise step and passed to the pad through T/(1+T): 44.0 ps at N = 18, 10.2 % below the transistors |

## Guard rings (DR21)

| Failure | Run | Cause | Fix |
|---|---|---|---|
| the drawn oscillator had no guard ring, and the level shifter on raw VDD sat 8.5 µm from the third ring column | layout/vco.tcl on ec9b7e0 | the cell held only the generators' own device taps | a substrate ring on VSS around the ring, its loads, switches and gate buffers, an N-well ring on VDD outside it, and the shifter in its own substrate ring, 2.9 µm beyond the N-well ring, with its PMOS in one well inside a VDD tap ring (`signoff run signoff/vco.toml` on f96318f: SIGNOFF PASS, 9458.3 µm²) |
| `make layout` stopped in pll.fingers on the first drawing with the rings | make layout | Magic wrote the VDD wells' capacitance to the substrate in pF (0.128 pF), and pll.fingers read fF alone | pll.fingers reads f, p and n and refuses any other unit (tests/test_fingers.py) |
| 9 nsdm.1 errors in the KLayout deck, none in Magic's full rules | `signoff run signoff/vco.toml` on the first drawing with the rings | the shifter's tap ring sat about 0.2 µm from the PMOS guard rings, so their N implants came closer than 0.38 µm without merging | the tap ring 2.0 µm from each device centre at the sides and its top side above the tallest PMOS |
| the same oscillator gave slightly different figures after each `make layout` | make layout, three extractions of one GDS | Magic writes the extracted capacitors in a different order, under other names, on every run | pll.fingers writes them sorted by their nets and value and renumbered, so two builds give the same merged netlist byte for byte |

## Power-down (DR22)

| Failure | Run | Cause | Fix |
|---|---|---|---|
| pll_core drew 453.9 µA at tt, 360.4 µA at ss_hot and 769.9 µA at ff_cold with every control low, as pll_ctrl leaves it in OFF | powerdown bench on cf810d0 with the oscillator's EN tied high (build/pd_CORNER of a scratch worktree, schematic of every cell) | the op-amp's bias string had no enable (220 to 367 µA in the op-amp), and with the ring stopped the level shifter's self-bias held CLK at 0.50 to 0.76 V, so the shifter, the divider's flops and the pad driver's first stage conducted | EN turns the op-amp off through switches in its gate paths, a PMOS holds the pass gate at VDD, and the oscillator cell's enable parks the shifter with CLK at VSS: 0.028, 0.256 and 4.72 µA (powerdown bench on a461eea, schematic) |
| the first op-amp enable lowered the unity-gain frequency into the bench's load from 72.4 to 49.5 MHz at tt | opamp bench at tt on scratch copies of spice/opamp.spice, not kept | a pfet_01v8 switch of 2/0.15 µm in series at the top of the bias string (about 4.7 kΩ at its 1.2 V of drive, against the string's 48 kΩ) cut the tail current by 6 %, and a 16 µm footer in XM9's source added about 30 Ω to XM9's 320 Ω in triode (54.8 MHz without the footer); a pfet_01v8_lvt switch of 8/0.35 µm with its well on its source still cost 0.6 % of the tail current and gave 68.7 MHz | the string is cut at the foot diode's gate and the output stage at XM9's gate, each by a transmission gate and a pull-down, so no switch carries current while EN is high: 72.0 MHz, and the operating point unchanged |
| the regulator bench's settled points read V_REG at 6 µV at tt | regulator bench on c12ae70 (build/regulator_tt) | after the ring's current runs, in which EN's pulse was still low, the operating point failed its gmin and source stepping, and ngspice's fallback transient op read EN's pulse at time zero, with the bias, the op-amp and the pass device off | the regulator's EN has a source of its own in the bench, held high until the cold start, which raises it with the bias's EN (a461eea): V_MID 1.16790 V at tt against 1.16789 V on ec9b7e0; the bench's CPU at ff_cold rose from 59.6 to 178.9 s (doc/blocks/regulator.md) |
| the regulator bench read V_REG at 37 mV at all three presets at ss_hot (preset_low_ratio 0.021, dr15 rows 2916 % and 3610 %), and at 25 mV at tt once a .nodeset on the bias was tried | clean-clone CI run of 6dd5dfa; regulator bench on scratch copies of its ss_hot and tt decks | with the op-amp's enable devices, the deck's settled operating points failed gmin and source stepping, and ngspice's fallback transient op ramps the supplies with EN already high, so the beta multiplier stays in its zero-current state and V_REF and V_REG rest near 0; the transients of the same run preset V_REG correctly | `.options rshunt=1e12` in benches/regulator.sp lets gmin stepping converge at every corner (no stepping failure in the three runs), and moves V_MID by 0.05 mV; the nodeset was dropped |
| the regulator bench's own EN source for the regulator (a461eea) had become redundant once the deck's shunt let its operating points converge | regulator bench at tt, ss_hot and ff_cold with the regulator on the bias's EN and the shunt (review worktree of 4fea488, build/reg_noen_CORNER) | the source had worked around a convergence failure, not a property of the circuit, and kept the bench's regulator on an EN that pll_core does not have | the source was removed: every row's figure is within 0.0003 % of the CI run of 47bcc06 (dr15_reach_settled 0.0808 against 0.0809 % at ss_hot), and no operating point needs gmin or source stepping to fail |
| the level shifter's enable switch XMRF, an NMOS alone in the middle of the feedback resistor, was written as a few kilohms at mid-rail; at ss, -40 °C and 1.71 V it is 41 kΩ at 0.8 V and 530 kΩ at 0.9 V | an operating point of the switch alone in a scratch deck at ss -40 °C (and 24.5 kΩ at 0.85 V at ss_hot) | an NMOS passes a node near mid-rail badly when its gate is only VDD and its threshold is high, as at the cold slow corner | the comment gives the measured values; the feedback still sets the DC level, with a lower high-pass corner and a slower settling after EN at the cold slow corner; a transmission gate (a PMOS on en_bar beside XMRF) is the repair, not made in this state (pending shifter_switch_cold) |

## Duty monitor

| Failure | Run | Cause | Fix |
|---|---|---|---|
| the disabled monitor drew 48.6 µA | operating point of the first duty.spice with EN low, scratch deck at tt | the NAND set-reset latch after the comparator rested at its balance point with both outputs near mid-rail, and its gates and the output inverters conducted | EN low forces the latch's output low, so the latch has one resting state: 1.9 nA |
| at ff_cold the comparator found the averager at 1.1405 V above a tap of 1.1655 V with SWAP low and with it high, so the reading was 1.34 points high at 60 %, and at ss_hot one search walked 16 codes below the trip | duty bench on the first comparator (build/duty_ff1, build/duty_ss1) | the latch's gates loaded the two sides of the StrongARM stage by the latch's state, more capacitance on the side that had lost the last decision, which pulled the next decision toward the last one whatever the swap | each side drives one minimum inverter, whose load does not depend on the latch, into a NOR latch: the codes with SWAP low and high agree at every corner (64 and 64 at 50 %) |
| a half-scale step of the tap was still 15 mV from its final value 200 ns after the step at ss_hot | settling deck of the tap tree in a scratch folder, standard-threshold transmission gates of 1/2 µm | at mid-rail and ss the body effect leaves a standard NMOS and PMOS nearly off, about 16 kΩ a gate, seven in series with the 500 fF tap capacitor | lvt gates (1/0.15 µm NMOS, 2/0.35 µm PMOS) and a string of 625 Ω units: 249.6 ns to a quarter step at ss_hot, and pll_ctrl gives each bit 14 REF cycles, which also covers the 302.5 ns at ss and -40 °C (crossing run build/duty_ss_cold) |
| at ss_hot with both inputs near 0.68 V the comparator had not decided 5 ns after REF fell | duty bench at ss_hot with a 0.42/0.15 µm lvt input pair (build/duty_ss1) | the small pair carried little current at 40 % of 1.71 V and 105 °C | a 2/0.15 µm lvt pair and a 4 µm tail: the decision is out within 2 ns there, and the kick stays common to both inputs behind the swap selectors |

## Sign-off and make targets

| Failure | Run | Cause | Fix |
|---|---|---|---|
| `make loop` on a fresh clone stopped with make's Error 1 within a second | the README's main command on a fresh clone with an empty HOME | the loop bench simulates build/layout/vco_merged.spice, which only `make layout` wrote, and no target that simulates the oscillator depended on it | every target that simulates the oscillator depends on the extraction, and tests/test_makefile.py runs `make -n` of each on a tree without build/ and requires the drawing and the extraction before the simulation |
| the planted dump-buffer fault ended in ERROR (the patch did not apply) and signoff/pll.toml in SIGNOFF FAIL, with 67 of 67 spec items passed | clean-clone CI run of 55075a0 | the dump buffer's input pair was resized after the patch was cut, so its hunk no longer matched; two more patches applied only with an offset or fuzz | the three patches were cut again against the present tree, and tests/test_faults.py requires every planted fault to apply exactly with `git apply --check` |
