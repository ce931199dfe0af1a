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
