# Regulator and op-amp

The regulator (spice/regulator.spice) supplies the ring on V_REG, and its op-amp (spice/opamp.spice) is also the integrator of the loop filter. The op-amp compares V_CP (INP) with V_REF (INN) and drives the gate of a PMOS pass device from VDD whose drain is V_REG. The loop filter between V_CP and V_REG closes the regulation loop, so V_REG follows V_CP above the filter zero and the op-amp holds V_CP at V_REF. While CAL is high, a switched divider holds V_REG at a fixed fraction of VDD for the band search.

Every figure in this note is from the schematic with junction areas and estimated wire loads, and names its run. The runs are made from the project's root by these commands.

| Condition | Command |
|---|---|
| tt | `signoff sim signoff/pll.toml regulator --corner tt` |
| ss_hot | `signoff sim signoff/pll.toml regulator --corner ss_hot` |
| ff_cold | `signoff sim signoff/pll.toml regulator --corner ff_cold` |
| ss, 1.71 V, -40 °C | `signoff sim signoff/pll.toml regulator --corner ss_hot --at temp=-40` |
| ff, 1.71 V, 105 °C | `signoff sim signoff/pll.toml regulator --corner ff_cold --at temp=105 --at vdd=1.71` |

The op-amp figures come from the same commands with `opamp` in place of `regulator`, and the three ring rows (vreg_step_ring_mv, vreg_ripple_ring_mv, ring_f_mhz) with `regulator_release`.

## Performance

V_REG is set between V_LOW and V_HIGH (0.47 to 0.80 VDD), and over that range the ring draws 0.16 to 3.4 mA at the five conditions below. The regulation loop is measured at both ends of that range, and the rejection at V_MID.

| Figure (schematic, regulator bench) | Target | tt | ss_hot | ff_cold | ss, -40 °C | ff, 105 °C, 1.71 V |
|---|---|---|---|---|---|---|
| vreg_mid_v (ratio to VDD) | 0.65 VDD | 1.1679 (0.6488) | 1.1084 (0.6482) | 1.2262 (0.6488) | 1.1154 (0.6523) | 1.0924 (0.6388) |
| vreg_low_v (ratio) | 0.46 to 0.48 VDD | 0.8447 (0.4693) | 0.8016 (0.4688) | 0.8869 (0.4693) | 0.8025 (0.4693) | 0.7976 (0.4664) |
| vreg_high_v (ratio) | 0.80 VDD | 1.4369 (0.7983) | 1.3633 (0.7973) | 1.5104 (0.7991) | 1.3688 (0.8005) | 1.3442 (0.7861) |
| ring current at V_LOW, V_MID, V_HIGH, band 0 (mA) | | 0.39, 1.30, 2.39 | 0.27, 0.91, 1.68 | 0.58, 1.89, 3.40 | 0.16, 0.90, 1.89 | 0.46, 1.29, 2.24 |
| dropout_v at 4 mA | 0.25 | 0.131 | 0.182 | 0.092 | 0.131 | 0.151 |
| regulation bandwidth, light / heavy (MHz) | | 32.4 / 42.8 | 17.9 / 19.1 | 58.3 / 88.1 | 13.2 / 15.0 | 19.9 / 14.5 |
| phase margin, light / heavy (deg) | 50 | 60.4 / 92.8 | 62.7 / 102.2 | 54.2 / 73.6 | 58.1 / 105.8 | 66.3 / 99.2 |
| psrr_100k_db, V_REG/VDD at V_MID | -42 | -55.0 | -58.1 | -49.1 | -44.4 | -46.3 |
| psrr_1m_db | -42 | -55.1 | -55.3 | -49.7 | -44.0 | -45.4 |
| psrr_5m_db | -42 | -48.7 | -44.1 | -48.6 | -40.4 | -39.8 |
| preset_err_pct, end of BIAS and PRESET from a cold start | 0.5 | 0.008 | 0.039 | 0.132 | 0.203 | 0.168 |
| reach_high_err_pct, 256 cycles after V_MID to V_HIGH | 0.5 | 0.009 | 0.032 | 0.124 | 0.215 | 0.164 |
| reach_low_err_pct, 256 cycles after V_MID to V_LOW | 0.5 | 0.017 | 0.076 | 0.125 | 0.211 | 0.178 |
| vcp_offset_mv, in CAL | | -2.96 | -3.99 | -2.94 | -1.50 | -15.18 |
| vreg_step_mv, CAL falling, fitted ring current | | 0.19 | 0.21 | 0.19 | 0.29 | 0.68 |
| vreg_step_ring_mv, CAL falling, ring in band 0 | | 0.07 | 0.11 | 0.08 | -0.42 | 0.71 |
| vreg_ripple_ring_mv, ring in band 0 | | 2.07 | 1.97 | 2.02 | 1.85 | 1.80 |
| ring_f_mhz, band 0 at V_MID | | 1126 | 790 | 1611 | 880 | 1064 |
| i_quiescent_ua, regulator without the ring | | 275 | 232 | 343 | 91 | 358 |

The light load is the ring in band 0 at V_LOW and the heavy load the ring in band 0 at V_HIGH, the least and the most current the ring draws at the corner. The rejection is taken at V_MID with the ring's current there. The preset errors include V_REF's own residual error at the end of BIAS (0.02 to 0.13 % at the three corners, doc/blocks/bias.md), because every preset is a multiple of V_REF. The regulator bench once carried the ring copy below in the same deck, so every transient of the deck, and the 600 ns one at a 30 ps step in particular, paid for a regulator and an oscillator cell that only that transient needs. The copy is now its own deck, benches/regulator_release.sp, which holds no row. At tt the two decks took 90 and 37 s of CPU where the one deck took 391 s, run side by side on a loaded machine (build/runs/reg_split, reg_release and reg_whole of the run folder, schematic, KLU in both), and the printed figures agreed to within a few microvolts of V_REG: the preset errors by 0.0004 points or less (reach_high_err_pct 0.00884 against 0.00919 %), the ring's cal-release step by 1 µV (0.072 against 0.073 mV), and the ring's start by 0.5 ps.

| Figure (schematic, opamp bench) | tt | ss_hot | ff_cold | ss, -40 °C | ff, 105 °C, 1.71 V |
|---|---|---|---|---|---|
| dc_gain_db | 47.3 | 46.1 | 48.0 | 46.6 | 39.5 |
| ugf_mhz, into R_C, C_C and the gate | 72.4 | 25.1 | 140.3 | 11.0 | 20.1 |
| pole1_hz | 95 k | 66 k | 142 k | 43 k | 171 k |
| pole2_hz, first-stage output | 321 M | 256 M | 385 M | 314 M | 257 M |
| stage1_gain_db | 18.0 | 17.7 | 18.7 | 15.2 | 16.9 |
| offset_mv, follower with the output at V_REF | 3.10 | 4.34 | 3.01 | 1.01 | 17.31 |
| i_vdd_ua | 285 | 242 | 357 | 97 | 408 |

The op-amp bench holds the output at V_REF in a follower, about 0.3 V below the pass gate's operating point, so its offset differs from the offset in the regulator (vcp_offset_mv above). Each op-amp run takes under 2 s of CPU.

At tt the regulator draws 275 µA of its own (0.49 mW), and the ring's 1.30 mA at V_MID passes through the pass device from VDD (2.3 mW). While CAL is high the preset divider adds about 0.18 mA at V_MID, 0.36 mA at V_HIGH and 0.04 mA at V_LOW (from its resistor values).

## Op-amp

The first stage is a folded-cascode OTA with an lvt PMOS input pair (W 60 µm in 6 fingers, L 0.35 µm each) on a tail of fifteen diode fingers from a bias string, about 105 µA at tt. The pair's n-well is tied to its tail, so VDD has no path through the well into V_REF or V_CP. The folded branches are nfet_01v8_lvt sinks (24/1 in 4 fingers) with short lvt NMOS cascodes (4/0.15) and PMOS loads (1.2/0.15). Two res_high_po resistors between the outputs form the common-mode node, and that node drives the gates of the loads and of the sinks together. The output common mode therefore settles where the loads and sinks balance, near 0.66 V at tt, instead of a fixed V_SG below VDD. The resistors (L 14 µm) also set the stage gain. The string of a PMOS diode, two resistors and an NMOS diode sets the tail and the cascode gates, and it always conducts, so the op-amp needs no start-up circuit.

The op-amp's input-referred noise reaches V_REG with a gain of one, and V_REG noise moves the ring's frequency directly, so the first stage is sized for noise. The sinks are lvt because the flicker noise of nfet_01v8 sinks set the random jitter, and an nfet_01v8_lvt of a few µm² gives far less. The sinks are kept short (L 1 µm), because their gate capacitance sits on the common-mode node, and a slower node loses the rejection at 5 MHz. The wide input pair on the stronger tail divides the sinks' and loads' noise by its own gm, and the shorter resistors hold the stage gain where it was. The pair is no larger because the tail carries VDD ripple (its current follows VDD through the bias string), and the pair's gate capacitance couples it into V_REF. A pair of 120/0.5 µm gave 2.21 mV/V of V_REF ripple at 5 MHz at tt in the bias bench, against the specification's 2 mV/V. The lvt cascodes leave the sinks their drain headroom. The search that led here is in doc/attempts/random_jitter.md.

The second stage is a Bazes complementary self-biased differential stage. An lvt NMOS pair (4/0.5) and an lvt PMOS pair (9.6/0.5) share the two first-stage outputs, and both tails (NMOS 6.4/0.3, lvt PMOS 12.8/0.35) take their gate from the stage's own bias node. This stage has no stable zero-current state either, and its width sets the op-amp's gain at 5 MHz. Its NMOS pair is lvt because the first stage's common mode now sits near 0.66 V.

Supply rejection at low frequency depends on how the op-amp's output moves with VDD when its loop is open. The pass gate must follow VDD exactly, so any open-loop movement other than one volt per volt must be made up by an input error of that difference divided by the DC gain. With the loads alone holding the first-stage common mode at a V_SG below VDD (the former design), the output moved by -0.85 V/V at 1 kHz at tt, which gave -41 dB at 0.1 and 1 MHz. With the sinks on the common-mode node as well, the first stage's common mode sits at the trip point of loads and sinks rather than a V_SG below VDD, the output stage's own supply response then carries the gate nearly with VDD, and the rejection at 0.1 and 1 MHz is 49 to 58 dB at the three corners. This balance depends on how far the common-mode node moves with VDD, which is the loads' and the tail's supply current against the sinks' gm. The present design moves it by 0.21 to 0.25 V/V at 100 kHz, and the open-loop gate follows VDD by 0.76 to 1.18 V/V there (a scratch copy of the bench's rejection deck). Sinks at a larger overdrive with less gm moved the node by 0.40 V/V and cost about 15 dB of rejection (doc/attempts/random_jitter.md).

## Regulator

The pass device is a pfet_01v8_lvt of W 400 µm and L 1.2 µm in 40 fingers. At 5 MHz the rejection is set by the pass device's gm/gds against the loop gain there, and L = 1.2 µm gives gm/gds of 29 at ss_hot and 56 at tt at 1.3 mA and V_MID, against 26 and 39 for the former L = 0.85 µm (a DC sweep of the device alone). It delivers 4 mA with 0.18 V of dropout at ss_hot.

R_C (410 Ω, res_high_po_5p73) and C_C (20 pF MIM) in series from the gate to VDD set the dominant pole at the gate and make the gate follow VDD above it. Their zero (19 MHz at tt by hand) sits near the V_REG pole at light load, which the ring's small-signal resistance forms with XCDEC, a 20 pF MIM capacitor from V_REG to VSS that also carries the ring's switching charge.

### Presets

While CAL is high, Ra (1.5 kΩ with its switch) runs from V_REG to a tap, the tap reaches V_CP through a transmission gate, and one Rb leg returns the tap to VSS or VDD. The op-amp holds V_CP at V_REF, so V_REG = V_REF (1 + Ra/Rb) for a leg to VSS and V_REG = V_REF - (VDD - V_REF) Ra/Rb for the leg to VDD. All resistors are res_high_po_1p41, so the presets track VDD and the resistor corner, and their lengths absorb the switch resistance at tt.

| P1 P0 | Preset | Rb leg | Ra/Rb |
|---|---|---|---|
| 00 | V_MID = 0.65 VDD | XRBMID to VSS | 0.3 |
| 01 | V_LOW = 0.47 VDD | XRBLOW to VDD | 0.06 |
| 10 | V_HIGH = 0.80 VDD | XRBHIGH to VSS | 0.6 |
| 11 | V_REG = V_REF | none | |

The preset settles with a time constant of C2 (R2 + Ra + R_sw (1 + Ra/Rb)), because C2 charges through R2 and the divider while V_CP stays at V_REF. With Ra at 1.5 kΩ, R2 at 2 kΩ and about 150 Ω in the transmission gate, the hand estimate is 0.7 µs at tt and about 0.9 µs at ss_hot, so the 6.4 µs of PRESET and of each REACH wait is more than six time constants. The switch from V_REG to Ra is an lvt transmission gate (NMOS 40/0.15, PMOS 80/0.35), because at V_LOW it sits near mid-rail. The leg switches are standard-threshold devices (NMOS to VSS, PMOS of L 0.25 µm to VDD), so the open legs leak next to nothing at ff and 105 °C.

The tap reaches V_CP through one lvt transmission gate (NMOS 20/0.15, PMOS 40/0.35, about 250 Ω at ss and -40 °C). With CAL low both of its gates are reverse-biased, because its source and drain sit near mid-rail. In an operating point with CAL low and V_CP 1 mV above V_REF it leaks at most 0.24 nA into V_CP (ff, 105 °C, V_REG at V_HIGH), which the pump makes up with 0.15 ps of static phase error, and no regulator node connects to V_REF except the op-amp's inverting input. When CAL falls every switch opens, the filter capacitors keep their charge, and V_REG moves by about 0.2 mV.

The decode (an inverter on CAL, an inverter on P1, two 3-input NOR gates and a 3-input NAND gate) runs from VDD inside the regulator.

## Power-down

EN is pll_core's EN, so the op-amp and the regulator are off whenever pll_ctrl is in OFF. In the op-amp an inverter makes en_bar, and every enable switch sits in a gate path, where it carries no current while EN is high.

| Devices | While EN is low |
|---|---|
| XMFGN, XMFGP, XMFGD | part the foot diode XMB2's gate from bias_n and hold it at VSS, so the bias string carries no current |
| XMBU | lifts bias_p to VDD, which turns off the tail XMT and the diode XMB1 |
| XMCGN, XMCGP, XMCGD | part the cascode gates from bias_cascode and hold them at VSS |
| XMCU | lifts the common-mode node to VDD, so the loads are off, the sinks hold the fold nodes at VSS, and out1, out2 and common rest at VDD with no current in XRC1 and XRC2 |
| XMTGN, XMTGP, XMTGD | part XM9's gate from self_bias and hold it at VSS |

The last group is needed because out1 and out2 at VDD turn on XM10 and XM11, and the output, held at VDD by the regulator, would otherwise drive XM11 into XM9, which XM10 connects as a diode. In the regulator a minimum PMOS (XGATEUP) holds the pass gate at VDD. With the pass device off V_REG falls to where the pass device's and the ring's leakage meet, 0.13 to 0.15 V.

A switch in series with a current moves the op-amp's operating point. A PMOS switch at the top of the bias string cost 0.6 % of the tail current even as a pfet_01v8_lvt of 8/0.35 µm with its well on its source (about 275 Ω), and a footer in XM9's source must stay well under XM9's own 320 Ω in triode (XM9 runs at 14 mV). With every switch in a gate path the operating point is unchanged to the printed digits, and only the unity-gain frequency moves, by the transmission gate in the self-bias loop and the capacitance of the new nodes. Before is cf810d0 and after is fcc2c9b (the op-amp has not changed since), both `signoff sim signoff/pll.toml opamp --corner CORNER --schematic`.

| Figure (schematic, opamp bench) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| dc_gain_db | 47.287 | 47.287 | 46.112 | 46.112 | 47.973 | 47.973 |
| ugf_mhz | 72.39 | 72.01 | 25.06 | 25.03 | 140.33 | 139.46 |
| phase_margin_deg | 123.74 | 123.54 | 131.37 | 131.24 | 107.26 | 107.12 |
| pole1_hz | 94,974 | 94,974 | 66,413 | 66,410 | 141,540 | 141,540 |
| pole2_hz | 321.0 M | 321.1 M | 256.3 M | 256.5 M | 384.9 M | 384.9 M |
| stage1_gain_db | 18.031 | 18.031 | 17.655 | 17.655 | 18.741 | 18.741 |
| offset_mv | 3.1033 | 3.1033 | 4.3364 | 4.3373 | 3.0142 | 3.0142 |
| i_vdd_ua | 285.36 | 285.36 | 242.18 | 242.18 | 356.73 | 356.73 |

The regulator bench's figures move as little. On that branch the bench's regulator had an EN source of its own, held high through the runs before the cold start, so that the settled points started from a running regulator. The deck's shunt (below) made that source unnecessary, and the bench's regulator again shares the bias's EN, as in pll_core. The cold start raises both at 0.1 µs, as pll_ctrl does when it leaves OFF, and V_REG reaches the V_MID preset by the end of PRESET as before. Before is ec9b7e0 (the last commit before the oscillator's ports changed) and after is a461eea, both `signoff sim signoff/pll.toml regulator --corner CORNER --schematic`.

| Figure (schematic, regulator bench) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| vreg_mid_v | 1.16789 | 1.16790 | 1.10842 | 1.10842 | 1.22623 | 1.22623 |
| vcp_offset_mv | -2.957 | -2.956 | -3.978 | -3.978 | -2.930 | -2.929 |
| regulation bandwidth, light / heavy (MHz) | 32.34 / 43.31 | 32.29 / 43.31 | 17.87 / 19.41 | 17.84 / 19.44 | 58.15 / 88.58 | 58.07 / 88.49 |
| phase margin, light / heavy (deg) | 60.25 / 92.07 | 60.09 / 91.83 | 62.57 / 101.72 | 62.44 / 101.57 | 54.08 / 72.96 | 53.91 / 72.69 |
| psrr_100k_db, psrr_1m_db, psrr_5m_db | -55.00, -55.13, -48.69 | -55.00, -55.13, -48.72 | -58.19, -55.40, -44.14 | -58.21, -55.43, -44.17 | -49.15, -49.71, -48.62 | -49.15, -49.72, -48.62 |
| preset_err_pct, cold start | 0.0087 | 0.0078 | 0.0386 | 0.0386 | 0.1326 | 0.1325 |
| reach_high_err_pct, reach_low_err_pct | 0.0092, 0.0173 | 0.0084, 0.0170 | 0.0312, 0.0756 | 0.0314, 0.0757 | 0.1244, 0.1253 | 0.1242, 0.1253 |
| vreg_step_mv | 0.180 | 0.179 | 0.207 | 0.205 | 0.174 | 0.176 |
| i_quiescent_ua | 274.97 | 275.00 | 231.95 | 231.97 | 342.74 | 342.76 |

The regulator bench costs more CPU with the enable, at ff_cold most of all: 82.4, 68.3 and 178.9 s at tt, ss_hot and ff_cold against 54.8, 51.3 and 59.6 s on ec9b7e0, each pair run side by side at the same load (build/regulator_pair_tt and regulator_pair_ss_hot of both worktrees, and build/regulator4_ff_cold against the base's build/regulator2_ff_cold), 164 s more for the three corners. `rusage` after each analysis (a copy of the deck, not kept) puts all of it in the three 40 ns ring-current runs, which take about as many time points (6,967 against 6,650 in the three) but over three times the Newton iterations (99,110 against 29,455, and 30,894 against 7,350 in the first), while the cold start costs the same (11,453 against 11,493 iterations). In those runs the bias is off and the op-amp runs with V_REF at 0. The op-amp of ec9b7e0 in the same deck brings the first run back to 7,720 iterations, and neither the oscillator cell of ec9b7e0 nor the regulator's pull-up does, so the cost lies in the op-amp's enable devices in that state. Which device it is was not found. Three other ways to hold the settled points failed: EN held high from the start (the third ring run's first operating point fell back to a transient op that ran for over 11 minutes at ff_cold), EN raised only before the settled points (the transient op settled with V_REG at 0.04 V at tt), and a `reset` before them (a fresh operating point also fails at tt and falls back the same way).

The power-down bench (pll/powerdown.py, row powerdown_supply) solves an operating point of pll_core with every control low, as pll_ctrl leaves it in OFF, once with REF low and once with REF high, and reports the larger supply current. Beside the core it builds a copy of pll_core's own lines with each block, and the op-amp inside the regulator, on its own 0 V source from VDD, and it fails when the copy's currents do not add up to the core's. The figures below are from `signoff sim signoff/pll.toml powerdown --corner CORNER --schematic` on a461eea (REF high drew more at every corner, by under 1 %), in nA.

| Block | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias | 0.09 | 1.23 | 0.05 |
| pfd | 3.14 | 26.04 | 0.73 |
| pump | 0.43 | 7.35 | 0.10 |
| opamp | 6.25 | 82.00 | 0.41 |
| regulator, without the op-amp | 1.41 | 24.39 | 0.16 |
| vco, VDD pin | 0.40 | 3.22 | 0.10 |
| divider | 4.45 | 32.39 | 4714.1 |
| driver | 11.99 | 79.13 | 3.58 |
| supply_ua, whole core (µA) | 0.028 | 0.256 | 4.719 |
| V_REG (V) | 0.135 | 0.154 | 0.133 |
| CLK (µV) | 0.15 | 1.83 | 0.03 |

At ff_cold the divider's five TSPC flops hold QB on a dynamic node while CLK is low, and at -40 °C their leakage is smaller than the 1 pS that ngspice's default gmin puts on each junction, so the operating point rests QB at 1.35 V and each output inverter draws about 0.94 µA. With gmin at 1e-15 S (a scratch copy of the bench's deck) QB rests at 1.84 V and the core draws 6.0 nA, 5.8 nA at 1e-18 S. The bench keeps the default gmin, whose figure is the larger. Holding the divider's flops in reset (RN) while EN is low would give QB a defined level in OFF and a defined count at the start, and it needs an EN port on the divider, which is not built. On cf810d0 with the oscillator's EN tied high, the state before the enable, the same bench gave 453.9 µA at tt, 360.4 µA at ss_hot and 769.9 µA at ff_cold (259.96, 219.71 and 366.80 µA of it in the op-amp). The bench took 3.2, 4.8 and 21.9 s of CPU at tt, ss_hot and ff_cold in that run (3.3, 5.0 and 27.8 s in an earlier run at a higher load), most of it at ff_cold in gmin stepping.

## Ports

| opamp | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP | input | V_CP |
| INN | input | V_REF |
| OUT | output | pass-device gate |
| EN | input | high to run, low cuts every current, VDD logic |

| regulator | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| VREF | input | V_REF from bias, about VDD/2, one MOS gate |
| VCP | inout | pump output and op-amp INP, filter to V_REG |
| VREG | output | ring supply, 0.16 to 3.4 mA |
| CAL | input | preset mode, VDD logic |
| P0, P1 | input | preset select, VDD logic |
| EN | input | high to run, low turns the op-amp off and holds the pass device off, VDD logic |

## Testbench

benches/regulator.sp first runs the ring cell in band 0 from an ideal supply at V_LOW, V_MID and V_HIGH at the corner and fits its mean supply current as i = i_mid (V_REG/V_MID)^n (n is 3.3 to 3.4 at the three corners). Every ring equivalent in the deck takes its current or its slope from that fit. The loop gain and the rejection use the ring's small-signal resistance V/(n i) in parallel with the current that makes up i, and the preset transient uses the fitted current itself, so the load falls to zero with V_REG from a cold start.

The loop gain is taken with the loop broken at the filter's V_REG side (1 GH and 1 F), with an inductor and a source holding V_CP below V_REG at DC where the pump would. The rejection copy has V_REF from a divider on a quiet supply and the ripple only on the regulator's VDD, so it shows the regulator alone (V_REF's own ripple is in doc/blocks/bias.md). The preset copy has the bias block, the idle pump and the loop filter as in pll_core. In one 41 µs transient EN and FAST rise at 0.1 µs with CAL high, FAST falls 1.6 µs later, and V_REG is read at 8.1 µs (the end of BIAS and PRESET). P1 then selects V_HIGH for 256 reference cycles, V_MID returns for 10 µs, P0 selects V_LOW for 256 cycles, and CAL falls at 40 µs. Each error is taken against the settled operating point of the same copy. The regulator_release deck runs the ring cell itself in band 0 into the level shifter on a second regulator copy, with CAL falling at 400 ns, after the preset has recovered from the ring's start (about 300 ns at ss and -40 °C), and ring_f_mhz counts 100 cycles from 450 ns.

The deck sets `.options rshunt=1e12`, a 1 TΩ shunt to ground on every node. Without it, once the op-amp had its enable devices, the settled operating points failed gmin and source stepping at ss_hot, and ngspice's fallback transient op, which ramps the supplies with EN already high, left the beta multiplier in its zero-current state, so V_REG read 37 mV at every preset and the DR15 rows failed by three orders (clean-clone CI run of 6dd5dfa). With the shunt every operating point converges by gmin stepping at the three corners, and V_MID moves by 0.05 mV (regulator bench, runs build/regfix_CORNER on 47bcc06, schematic): V_LOW over VDD 0.4692, 0.4687 and 0.4692, preset error after a cold start 0.013, 0.044 and 0.129 %, and 256 cycles after a change 0.021, 0.081 and 0.122 % at tt, ss_hot and ff_cold.

## Design failures

| Attempt | Figure | Cause | Fix |
|---|---|---|---|
| first-stage folding sinks in triode | 6 dB of first-stage gain | fold node at 0.15 V | cascode gates 0.3 V above the sinks |
| first-stage loads at L 0.3 µm | output common mode 0.63 V, output stage out of balance | 1.2 V of gate drive needed | loads at L 0.15 µm |
| C_C of 10 pF with the gate as the only low pole | 4 to 13° of margin | the pass device adds a gain of about 3 | output stage current halved, C_C 20 pF, XCDEC, R_C zero on the V_REG pole |
| minimum-size V_CP switches | preset time constant about 4.5 µs | 40 kΩ in series with C2 | wider switches |
| one 100 µm pass finger | half the current of ten 10 µm fingers | the model bin follows the finger width | pass device sized as fingered |
| V_CP switch with its middle node tied to V_REF | V_REF ripple 2.79 mV/V at ss_hot with the regulator attached | PMOS drains in an n-well at VDD beside the tie, input pair's well at VDD | single transmission gate without a tie, input pair's well on its tail; 0.86 mV/V |
| Ra of 4 kΩ | V_REG 19 mV short of V_MID at ss_hot after 4.8 µs (time constant 2 µs) | C2 of 200 pF charging through R2, Ra and the switches | Ra 1.5 kΩ, one lvt transmission gate; 0.04 % after 8.0 µs at ss_hot |
| ring load as 234 Ω with 2.5 mA | rejection figures at twice the ring's real current | fixed equivalent | equivalent fitted to the ring at each corner |
| C_C of 10 pF (with the rejection-limited design) | -40 dB at 5 MHz at tt, 41 and 39° of margin at tt and ff_cold, no change at 0.1 MHz | the low-frequency floor does not depend on the gain-bandwidth | not kept |
| pass device L 1.2 µm, W 480 µm alone | -39.3, -38.6, -40.0 dB at 5 MHz (tt, ss_hot, ff_cold), -41 dB at 0.1 MHz | op-amp output moving against VDD | kept later with W 400 µm |
| output-stage tails three times wider | open-loop output -1.37 V/V against VDD at tt | more output-stage gain on the first stage's common mode | not kept |
| loads on a fixed bias, sinks on the common-mode node | -43.7 dB at 0.1 MHz at tt, -35.3 dB at 5 MHz at ss_hot | open-loop output +2.8 V/V, overshooting VDD | not kept |
| loads and sinks on the common-mode node | -55.9, -55.7, -60.5 dB at 0.1 MHz, but -36.1 dB at 5 MHz at ss_hot | op-amp bandwidth fell to 13 MHz at tt | kept, with a wider output stage |
| output stage 2× | -42.6 dB at 5 MHz at ss_hot, 46.8° at ff_cold | bandwidth spread of 3 between ss_hot and ff_cold | not kept |
| output stage 2×, R_C of 4.5 or 8 µm | 47.4 or 42.1° at ff_cold | R_C moves the crossover more than the zero helps | not kept |
| output stage 2×, inputs at L 0.3 and 0.35 µm | -45.7 dB at 0.1 MHz at tt | output resistance and gain lost | not kept |
| output stage 1.6× | -40.5 dB at 5 MHz at ss_hot, 55.4° at ff_cold | too little gain at 5 MHz at ss_hot | kept, with the longer pass device |
| output stage 2×, pass L 1.2 µm, W 480 µm | -45.5 dB at 5 MHz at ss_hot, 39.8° at ff_cold | larger gate capacitance under R_C near the crossover | not kept |
| as above with XCDEC 30 or 40 pF, or R_C of 9 or 12 µm | 41.9 or 41.5°, and 30 to 38° at ff_cold | V_REG pole below the zero at light load | not kept |
| output stage 1.6×, pass W 480 µm | -43.5 dB at ss_hot, 49.1° at ff_cold | gate capacitance | pass W 400 µm: -43.2 dB at ss_hot and 51.5° at ff_cold, the present design |
| lvt NMOS in the output stage | 35° at ff_cold (46.5 dB at 0.1 MHz at ss and -40 °C) | more current at every corner | not kept |
| output stage PMOS tail twice as wide | -40.5 dB at 5 MHz at ff, 1.71 V and 105 °C, but -51 dB at 0.1 MHz at ss_hot | little gain at the crossing | not kept |
| op-amp sinks nfet_01v8 8/0.5 | 30 ps of random jitter from the op-amp alone (model) | sink flicker, 91 % of V_REG noise to 1 MHz at tt | lvt sinks, wider input pair, stronger tail |
| sinks nfet_01v8 24/2 | -39.7 dB at 5 MHz at tt | sink gate capacitance on the common-mode node | not kept |
| lvt sinks 7.5/4 at a high overdrive | -38 dB from 0.1 to 5 MHz at tt | common-mode node moving 0.40 V/V with VDD | not kept |
| lvt sinks 14/1, lvt output NMOS, input pair 60/0.5 | 47.7° at ff_cold, 12 to 15 ps from the op-amp (model) | too little input-pair gm for the margin it costs | tail 2.5 times the former, input pair 60/0.35, R_C of 14 µm |
| input pair 120/0.5 on the stronger tail | V_REF ripple 2.21 mV/V at 5 MHz at tt (bias bench) | the tail follows VDD through the bias string, and the pair's gate couples it into V_REF | input pair 60/0.35, 0.98 mV/V |

The attempts from "C_C of 10 pF" on were run on a scratch AC deck holding only the loop-gain and rejection copies of the regulator bench, with the ring equivalents fitted at tt, ss_hot and ff_cold, so their figures differ from the bench's by a few tenths of a dB. The deck was not kept.

## Open items

At the supply and temperature crossings the rejection falls short of 42 dB at 5 MHz (-40.4 dB at ss and -40 °C, -39.8 dB at ff, 1.71 V and 105 °C). Both crossings run at 1.71 V, where the self-biased output stage has the least headroom, and at ff and 105 °C the output stage leaves its balance with the pass gate near the top of its range (15 mV of offset in CAL there, and V_MID 1.7 % low). A bias that holds the output stage's current over temperature and supply is the next change.

The op-amp's own share of the random jitter is 6.3 ps at tt and 8.0 ps at ss_hot (model, doc/attempts/random_jitter.md), above the plan's 6 ps for op-amp and V_REF, although the total of 9.3 ps at ss_hot is inside the specification's 15 ps. The first-stage PMOS loads and the sinks' channel noise lead now.
