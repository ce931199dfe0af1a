# Regulator and op-amp

## Design

The regulator supplies the ring on V_REG, and its op-amp is also the integrator of the loop filter. The op-amp compares V_CP (INP) with V_REF (INN) and drives the gate of a PMOS pass device from VDD whose drain is V_REG. The loop filter between V_CP and V_REG closes the regulation loop, so V_REG follows V_CP above the filter zero and the op-amp holds V_CP at V_REF.

### Op-amp

The first stage is a folded-cascode OTA with an lvt PMOS input pair (W 20 µm, L 0.5 µm each) on a 60 µA tail, NMOS folding sinks and short NMOS cascodes. Its loads are PMOS devices whose gates take the output common mode from two res_high_po sense resistors, so the stage sets its own output common mode near 0.85 V. The sense resistors also set the stage gain (15 dB) and its output pole (150 to 250 MHz). Every first-stage current comes from a string of a PMOS diode, two resistors and an NMOS diode between VDD and VSS. The string always conducts, so the stage has no zero-current state and needs no start-up circuit.

The second stage is a Bazes complementary self-biased differential stage. An NMOS pair and an lvt PMOS pair share the two first-stage outputs, and both tails take their gate from the stage's own bias node. The bias node moves against any tail imbalance, so this stage has no stable zero-current state either. The NMOS tail runs in triode, which lets the output, the pass gate, reach about 0.1 V. The op-amp draws 121 to 181 µA.

### Regulator

The pass device is a pfet_01v8_lvt of W 340 µm and L 0.85 µm in 34 fingers. The long channel gives the output resistance that supply rejection needs, and at ss_hot it still delivers 4 mA with 0.15 V of dropout. R_C (413 Ω, res_high_po_5p73) and C_C (20 pF MIM) in series from the gate to VDD set the dominant pole at the gate and make the gate follow VDD above it. Their zero (19.5 MHz) cancels the V_REG pole formed by the ring load and XCDEC, a 20 pF MIM capacitor from V_REG to VSS that carries the ring's switching charge. The loop filter sees XCDEC in parallel with its own V_REG node.

While CAL is high, a switched divider holds V_REG at a fixed fraction of VDD. Ra (4 kΩ with its switch) runs from V_REG to a tap, the tap reaches V_CP through a switch, and one Rb leg returns the tap to VSS or VDD. The op-amp holds V_CP at V_REF, so V_REG = V_REF (1 + Ra/Rb) for a leg to VSS and V_REG = V_REF - (VDD - V_REF) Ra/Rb for the leg to VDD. All resistors are res_high_po_1p41, so the presets track VDD and the resistor corner. Their lengths were trimmed at tt to absorb the switch resistance.

| P1 P0 | Preset | Rb leg | Ra/Rb |
|---|---|---|---|
| 00 | V_MID = 0.65 VDD | XRBMID to VSS | 0.3 |
| 01 | V_LOW = 0.47 VDD | XRBLOW to VDD | 0.06 |
| 10 | V_HIGH = 0.80 VDD | XRBHIGH to VSS | 0.6 |
| 11 | V_REG = V_REF | none | |

The switch between the tap and V_CP is two transmission gates in series, and their middle node is tied to V_REF while CAL is low. The gate next to V_CP therefore holds only the op-amp offset (about 1 mV) when it is off. Channel leakage into V_CP is below 1 pA at every corner and at ff, 1.89 V, 105 °C, and leakage into V_REF is 176 pA at that crossing. The decode (an inverter on CAL, an inverter on P1, two 3-input NOR gates and a 3-input NAND gate) runs from VDD inside the regulator. When CAL falls every switch opens, the filter capacitors keep their charge, and V_REG moves by less than 0.5 mV.

The preset settles with a time constant of roughly C2 (Ra + (R2 + R_switch)(1 + Ra/Rb)), because C2 charges through R2 and the divider while V_CP stays at V_REF. With the present filter (R2 4 kΩ, C2 100 pF) the start-up transient shows 1.5 µs at tt and 2.0 µs at ss_hot. From a cold start with CAL high, V_REG is 15 mV short of V_MID after 4 µs at tt and 29 mV short at ss_hot.

## Ports

| opamp | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP | input | V_CP |
| INN | input | V_REF |
| OUT | output | pass-device gate |

| regulator | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| VREF | input | V_REF from bias, about VDD/2 |
| VCP | inout | pump output and op-amp INP, filter to V_REG |
| VREG | output | ring supply, 1 to 4 mA |
| CAL | input | preset mode, VDD logic |
| P0, P1 | input | preset select, VDD logic |

## Results

All figures are from the schematic, with the commands below run from the repository root. The regulator bench uses loop_filter as it stands (R2 4 kΩ, C2 100 pF, R1 2 kΩ, C1 2.5 pF). The loop gain, rejection and presets use a ring equivalent, because a ring at its DC operating point does not present its oscillating load. The equivalent is a resistor with a parallel current source whose small-signal resistance is V/(2I). It draws 1 mA (585 Ω with 1 mA) for the light-load loop, 4 mA (146 Ω with 4 mA) for the heavy-load loop and 2.5 mA (234 Ω with 2.5 mA) for the presets and rejection, and the CAL transient adds a 2 mA peak-to-peak current at 700 MHz. A second copy in the same transient runs the ring cell in band 0 into the level shifter. V_REF comes from a res_high_po divider on a separate quiet supply, so the rejection figures are those of the regulator alone.

`signoff sim signoff/pll.toml opamp --corner CORNER`

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| dc_gain_db | 46.96 | 46.84 | 47.40 | > 45 |
| ugf_mhz, into R_C, C_C and the gate | 31.4 | 22.1 | 74.1 | > 50 |
| phase_margin_deg, follower | 128.9 | 129.1 | 125.5 | |
| pole1_hz | 77.5 k | 57.9 k | 116 k | |
| pole2_hz, first-stage output | 197 M | 153 M | 253 M | |
| offset_mv | 1.19 | 0.91 | 1.27 | << 15 |
| i_vdd_ua | 141.6 | 121.1 | 180.6 | 0.6 mW |

`signoff sim signoff/pll.toml regulator --corner CORNER`

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| vreg_mid_v (ratio) | 1.1705 (0.6503) | 1.1096 (0.6489) | 1.2311 (0.6514) | 0.65 VDD |
| vreg_low_v (ratio) | 0.8458 (0.4699) | 0.8030 (0.4696) | 0.8904 (0.4711) | 0.47 VDD |
| vreg_high_v (ratio) | 1.4396 (0.7998) | 1.3650 (0.7982) | 1.5156 (0.8019) | 0.80 VDD |
| vcp_offset_mv, in CAL | -1.33 | -1.15 | -1.22 | |
| dropout_v at 4 mA | 0.111 | 0.153 | 0.079 | <= 0.25 |
| bandwidth, 1 mA / 4 mA (MHz) | 46.7 / 72.4 | 33.5 / 41.1 | 72.3 / 124.0 | >= 20 |
| margin, 1 mA / 4 mA (deg) | 56.4 / 71.0 | 62.1 / 92.2 | 47.9 / 48.0 | >= 55 |
| reg_bw_mhz | 46.7 | 33.5 | 72.3 | >= 20 |
| reg_pm_deg | 56.4 | 62.1 | 47.9 | >= 55 |
| V_REG/VDD at 100 kHz, 1 MHz, 5 MHz (dB) | -40.3, -39.9, -36.6 | -40.4, -39.6, -33.2 | -40.6, -40.3, -39.1 | <= -36 |
| psrr_db, worst | -36.6 | -33.2 | -39.1 | <= -36 |
| vreg_step_mv, CAL falling, equivalent load | -0.49 | -0.42 | -0.62 | a few mV |
| vreg_ripple_mv, equivalent load | 28.6 | 25.7 | 32.1 | |
| vreg_step_ring_mv, CAL falling, ring in band 0 | -0.37 | -0.27 | -0.45 | a few mV |
| vreg_ripple_ring_mv | 2.3 | 2.1 | 2.7 | |
| ring_f_mhz, band 0 at V_MID | 1132 | 792 | 1623 | |

Two checks were run outside signoff on the same files, as scratch ngspice decks with the corner headers. A supply ramp from 0 V in 200 ns with CAL high (startup.sp) starts both op-amp stages at every corner and reaches V_REG/V_REF of 1.285, 1.296 and 1.302 after 6 µs at ss_hot, tt and ff_cold. An operating point with CAL low (leak.sp, and a copy of the ff_cold header at 105 °C) gives the leakage quoted above.

## Design failures and fixes

The first stage gave 6 dB because its folding sinks sat in triode with the fold node at 0.15 V. The cascode gates were lifted 0.3 V above the sink gates, the input pair was widened and the branch current lowered.

The first-stage loads at L 0.3 µm needed 1.2 V of gate drive, which left the output common mode at 0.63 V and pushed the Bazes stage out of balance. Loads of L 0.15 µm bring it to 0.85 V.

With 10 pF of C_C and the gate as the only low pole, the loop crossed at 107 to 165 MHz with 4 to 13° of margin, because the pass device adds a gain of about 3 into the ring load. The output stage current was halved, C_C doubled to 20 pF, XCDEC added and the R_C zero moved onto the V_REG pole.

A pass device of L 0.35 µm has gm/gds near 7, and its output conductance limited the rejection at 5 MHz. L 0.85 µm raises gm/gds to about 20.

Minimum-size V_CP switches put about 40 kΩ in series with C2 and stretched the preset time constant to about 4.5 µs. They are now 10 µm and 20 µm.

The model bin depends on the finger width. A single 100 µm finger gave half the current of ten 10 µm fingers, so the pass device was sized as fingered.

The transient aborted on the open-loop copy of the regulator, whose 1 GH and 1 F loop-break elements let V_CP drift. The bench closes those loops with alter before the transient.

A constant-gm reference for the first stage was tried to flatten the loop bandwidth over temperature. It narrowed the op-amp UGF spread from 3.4 to 2.7 but lost 1 dB of rejection at ss_hot, and it was not kept.

## Open items

The rejection at 5 MHz is -33.2 dB at ss_hot against the required 36 dB. The phase margin at ff_cold is 47.9° against 55°. Both come from the spread of the loop bandwidth, 33 MHz at ss_hot against 72 to 124 MHz at ff_cold. The transconductance of both self-biased stages falls with temperature, and at ss_hot the pass device's output conductance then sets the rejection, while at ff_cold the crossover reaches the first-stage pole and the pole of R_C with the pass gate. A bias whose transconductance holds over temperature in both stages is the next change.

The op-amp reaches 22 to 74 MHz of unity gain into its real load against the 50 MHz target. This is deliberate, because the pass device and ring load add a gain of about 3, and 50 MHz at the op-amp would put the regulation crossover beyond 150 MHz. The DC gain has only 2 dB of margin over 45 dB.

In a scratch run at tt (ringload.sp) the ring cell in band 0 drew about 1.3 mA, and the bench shows it leaving 2 to 3 mV of ripple on V_REG, far less than the 2 mA peak-to-peak equivalent. XCDEC could shrink once the ring's current over bands and corners is known, which would also move the V_REG pole that the R_C zero is placed on.
