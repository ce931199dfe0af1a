# Oscillator cell and pad driver

The oscillator cell `vco` holds the ring, its band capacitors, band switches and their gate buffers, the output buffer and the level shifter. It is one drawn leaf (spice/vco.spice, layout/vco.tcl), and every bench from the ring bench to the transistor loop simulates its extracted netlist. doc/blocks/layout.md describes the drawing.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | level shifter supply |
| VREG | supply | regulated ring supply |
| VSS | supply | ground |
| EN | input | high to run, low parks the level shifter with OUT at VSS, VDD logic |
| B0, B1, B2 | input | band code at VDD levels, B0 is the LSB |
| OUT | output | clock at VDD levels, to the divider and the pad driver |

## Ring

The ring is three inverters on V_REG with their n-wells on V_REG. The NMOS is nfet_01v8_lvt at L = 0.30 µm (16 µm, four fingers). The PMOS is pfet_01v8_lvt at 0.35 µm, the shortest length the kit allows for that device (44 µm, eight fingers). The regular pfet_01v8 has almost no drive at 0.8 V, so the PMOS must be lvt. The NMOS is lvt as well. A regular NMOS also oscillates at V_LOW at ss_hot, but it raises K_VCO VDD / f at V_MID from 2.9 to 3.5, which the supply-pushing budget cannot carry.

Each stage node carries one fixed 83 fF MIM capacitor and binary-weighted band capacitors made of 1, 2 and 4 identical 94 fF MIM units, each group switched to VSS by an nfet_01v8_lvt. B2..B0 is the band code, band 0 switches no capacitor in and is the fastest. The fixed capacitor brings band 0 down from about 1.5 GHz to 1.1 GHz at V_MID at tt, so that the targets fall in the middle bands. The band inputs arrive at VDD levels and pass through two small inverters on V_REG, so the switch gates swing between 0 and V_REG. A gate at VDD would let VDD ripple modulate the switch resistance and reach the frequency past the regulator.

The switches are 2 µm wide per unit on purpose. Their RC (about 60 ps at V_MID at tt, 270 ps at 0.8 V at ss_hot) removes a little more of the capacitor's effect in the fast bands, where the edges are short, than in the slow bands. This evens out the band steps. At tt the largest step falls from 25 % to 22 % while the span grows slightly. Band 7 at V_LOW at ss_hot runs within 4 % of its frequency with switches four times wider, so the capacitors still act almost fully at the lowest supply.

The ring clock (rout) comes from an inverter on V_REG driven from n3. The two other nodes drive identical inverters with open outputs, so every node carries the same load.

## Level shifter

The level shifter couples rout through a 53 fF MIM capacitor into an inverter on VDD that a 250 kΩ res_high_po resistor holds at its trip point. A second inverter, a scaled copy of the first, gives the rail-to-rail clock. Both inverters use regular-Vt devices of equal overdrive at the trip point, so rising and falling edges are alike and the duty stays near 50 %. The RC of the bias network is about 16 ns, which puts the high-pass corner near 10 MHz and means the output needs about 60 ns to settle after power-up or after the input starts.

## Power-down

EN is pll_core's EN. While it is low, an NMOS switch in the middle of the level shifter's feedback resistor opens the feedback, and a minimum NMOS holds the shifter's input node x at VSS, so the input inverter's output y rests at VDD and OUT at VSS. No current then flows in either inverter, and CLK holds the divider's flops and the pad driver at a rail. The switch sits between the two halves of the 250 kΩ resistor, at a node that the first half has already filtered, so it conducts alike on both halves of the swing. The ring itself needs no switch, because the regulator holds its pass device off while EN is low and V_REG falls to leakage level. In a scratch deck at tt (the cell in band 0 on a 1.17 V source for V_REG, with the pad driver and 22 fF on OUT, not kept), EN rising at 20 ns gave the first full CLK edge 2.2 ns later and a period of 779 ps from the 20th edge on, while CLK sat within 1 µV of VSS before EN rose. In pll_core the regulator's preset brings V_REG up microseconds later, so the shifter is ready before the ring starts.

Without the enable, a stopped ring left the shifter at its trip point. The power-down bench on cf810d0 with EN tied high (the former state, schematic of every cell) gave CLK at 0.617 V at tt, 0.495 V at ss_hot and 0.760 V at ff_cold, with 80.5, 66.1 and 117.7 µA in the shifter, 90.7, 72.7 and 20.8 µA in the divider and 22.7, 1.8 and 249.5 µA in the pad driver (at ff_cold the bench's per-block copy settled in another state of the divider's flops than the core, 750.5 against 769.9 µA, so the breakdown there is approximate). With the enable the cell draws 0.4, 3.2 and 0.1 nA from VDD and CLK rests within 2 µV of VSS at the three corners (powerdown bench on a461eea, schematic). doc/blocks/regulator.md gives the whole core's breakdown.

## Pad driver

The driver is a chain of four inverters on VDD with a taper of about 2.8, ending in 44 µm of NMOS and 108 µm of PMOS. It is non-inverting. Every NMOS is lvt and the first stage is 2/5 µm, which keeps the chain short, because its delay on raw VDD moves with the supply ripple and adds to the pushing at the pad (doc/attempts/pushing_pad.md). The last stage is sized for edges under 150 ps at ss_hot into 1 pF, and no larger, because the 1 pF load alone takes 2.3 mW of the 3.5 mW budget at 720 MHz.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| IN | input | clock from the oscillator cell |
| OUT | output | pad, 1 pF |

## Measured figures

Every figure below is from the extracted cell (capacitance only, Magic through `signoff`) unless it is marked schematic. The ring bench runs the cell with the regulator (V_REG from its CAL preset network), the loop filter and the bias block, and loads OUT with the pad driver and 1 pF. Each point is one transient of 45 ns of settling followed by the measurement window.

### Ring bench

Command: `signoff sim signoff/pll.toml ring --corner CORNER --out build/ext2_ring_CORNER` from the project root. The same run folders made the committed band tables (`python3 -m pll.bandtable build/ext2_ring_CORNER tests/cases/band_table_CORNER.csv`). The frequency is read at the ring's own output (rout), because the level shifter's self-bias drifts for tens of nanoseconds after the start.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| f_low_mhz (band 7 at V_LOW), row range_low | 149.4 | 99.2 | 236.4 | at most 560 |
| f_high_mhz (band 0 at V_HIGH), row range_high | 1493.2 | 1066.2 | 2085.0 | at least 720 |
| overlap_mhz, row band_overlap | 394.9 | 271.4 | 573.2 | at least 15 |
| band_ratio_mid, row dr4_band_span | 2.80 | 2.93 | 2.62 | at least 2.6 |
| max_step_pct, row dr4_band_step | 20.7 | 22.4 | 19.6 | at most 25 |
| vreg_low_v | 0.845 | 0.802 | 0.887 | 0.47 VDD |
| vreg_mid_v | 1.169 | 1.112 | 1.226 | 0.65 VDD |
| vreg_high_v | 1.441 | 1.378 | 1.511 | 0.80 VDD |
| i_ring_mid_ma (largest band) | 1.31 | 0.92 | 1.91 | 1 to 3 at 720 MHz |

### Extraction

The table gives each band at V_MID three ways: the ring and level shifter schematics with their wire estimates (the band tables committed before the cell was drawn), the cell's schematic without wire estimates (`signoff sim signoff/pll.toml ring --corner CORNER --schematic --out build/sch2_ring_CORNER`), and the extracted cell (the ring bench above). Frequencies in MHz.

| Band | tt, estimates | tt, schematic | tt, extracted | ss_hot, estimates | ss_hot, schematic | ss_hot, extracted | ff_cold, estimates | ff_cold, schematic | ff_cold, extracted |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1131.1 | 1278.0 | 1033.5 | 796.3 | 894.5 | 727.2 | 1618.0 | 1836.1 | 1479.5 |
| 1 | 936.4 | 1040.3 | 857.1 | 665.2 | 739.7 | 607.6 | 1349.8 | 1500.2 | 1237.2 |
| 2 | 768.6 | 832.8 | 709.9 | 538.6 | 583.9 | 496.6 | 1127.9 | 1224.8 | 1041.9 |
| 3 | 650.3 | 690.8 | 602.7 | 450.9 | 478.7 | 417.6 | 966.5 | 1029.5 | 895.0 |
| 4 | 556.5 | 584.2 | 517.6 | 380.6 | 398.8 | 355.1 | 837.2 | 881.7 | 776.0 |
| 5 | 489.2 | 507.9 | 456.6 | 332.2 | 344.1 | 310.7 | 741.8 | 772.6 | 690.2 |
| 6 | 434.8 | 448.3 | 407.8 | 292.9 | 301.6 | 275.2 | 664.0 | 686.3 | 620.7 |
| 7 | 392.1 | 401.5 | 368.8 | 263.0 | 269.0 | 247.9 | 601.9 | 617.7 | 564.3 |

The extracted cell runs at 0.81 (band 0) to 0.92 (band 7) of its bare schematic at every corner, above the 0.45 to 0.8 that the plan allowed for, because the MIM capacitors already dominate each node. The 20 fF wire estimate per node was low. Each ring node carries about 73 fF in the extraction (doc/blocks/layout.md), so band 0 falls 9 % below the estimated schematic and band 7 6 %. Band 0 at V_HIGH still reaches 1066 MHz at ss_hot, and the band span at V_MID fell from 2.69 to 2.62 at ff_cold, where row dr4_band_span needs 2.6. The bare schematic's largest step at ss_hot is 26.7 %, over the 25 % of row dr4_band_step, and the extraction brings it to 22.4 %, because the added node capacitance does not switch.

At V_MID the bands now span 247.9 to 727.2 MHz at ss_hot and 564.3 to 1479.5 MHz at ff_cold. At ss_hot 720 MHz lies only 1 % below band 0 at V_MID, so N = 18 locks in band 0 at 1.10 V. Band 7 at ff_cold counts 64.5 for N = 14, inside the 63 to 65 that closes the loop at V_MID, so REACH is no longer needed there.

### Crossings

The ring bench was run once on the extracted cell at the two crossings that the specification's ranges allow (`signoff sim signoff/pll.toml ring --corner ss_hot --at temp=-40 --out build/ext_ring_ss_cold2` and `--corner ff_cold --at temp=105 --at vdd=1.71 --out build/ext_ring_ff_hot`).

| Figure | ss, 1.71 V, -40 °C | ff, 1.71 V, 105 °C | Limit |
|---|---|---|---|
| f_low_mhz | 56.6 | 202.0 | at most 560 |
| f_high_mhz | 1307.5 | 1378.1 | at least 720 |
| overlap_mhz | 363.2 | 361.6 | at least 15 |
| band_ratio_mid | 3.28 | 2.44 | at least 2.6 (plan, DR4) |
| max_step_pct | 26.6 | 16.8 | at most 25 (plan, DR4) |

The range rows hold at both crossings, and 560 to 720 MHz lies inside the bands at V_MID at both. The band steps do not: the largest step is 26.6 % (band 0 to band 1) at ss and -40 °C, and the span falls to 2.44 at ff, 105 °C and 1.71 V, because the MIM capacitors and the transistors move apart across temperature. The dr4 rows judge the corners only, so the two misses stand in signoff/pending (crossings). At ss and -40 °C band 7 at V_LOW runs at 56.6 MHz, and the first window of the bench held fewer than two edges there. The bench lengthens such a run (first_rise and second_rise are in the bench's may_fail) and prints no figure when a band never gives two edges.

### Oscillator gain

K_VCO is the slope between half a band step (5 % of V_MID) below and above V_MID, with V_REG from a source through 1 Ω and the pad driver as the load. The figures come from the blocks measurements of the loop runs (`signoff sim signoff/pll.toml loop --corner CORNER --out build/ext3_loop_CORNER`, figures kvco_mhz_per_v_bB and f_mid_mhz_bB), on the extracted cell. The frequency is read at rout.

| Band | tt (MHz/V) | K_VCO VDD / f, tt | ss_hot (MHz/V) | K_VCO VDD / f, ss_hot | ff_cold (MHz/V) | K_VCO VDD / f, ff_cold |
|---|---|---|---|---|---|---|
| 0 | 1762 | 3.07 | 1310 | 3.08 | 2286 | 2.91 |
| 1 | 1540 | 3.23 | 1142 | 3.22 | 2017 | 3.08 |
| 2 | 1319 | 3.34 | 975 | 3.36 | 1752 | 3.17 |
| 3 | 1139 | 3.40 | 834 | 3.42 | 1529 | 3.22 |
| 4 | 986 | 3.43 | 716 | 3.46 | 1336 | 3.25 |
| 5 | 873 | 3.44 | 628 | 3.47 | 1194 | 3.27 |
| 6 | 781 | 3.44 | 557 | 3.46 | 1077 | 3.28 |
| 7 | 707 | 3.45 | 501 | 3.46 | 981 | 3.28 |

K_VCO VDD / f is 2.9 to 3.5 at V_MID, as on the schematic. V_MID is only about 2.4 times the NMOS threshold, so the drive current rises steeply with V_REG, and the regulator must reject VDD ripple by about 42 dB to 5 MHz for the pushing row to close.

### Output bench

Command: `signoff sim signoff/pll.toml vco_output --corner CORNER --out build/ext_vcoout_CORNER`. The extracted cell runs from a V_REG source through 1 Ω in band 7 at 0.47 VDD, band 4 at 0.65 VDD and band 0 at 0.80 VDD, with OUT loaded by the divider at N = 18 and the pad driver into 1 pF. Each run starts from zero with n1 held low, because the divider's flops leave the operating point unsolvable at some corners.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 7 at 0.47 VDD (MHz), duty (%) | 150.4, 50.1 | 100.3, 49.8 | 237.5, 50.3 |
| band 4 at 0.65 VDD (MHz), duty (%) | 518.7, 48.8 | 354.4, 48.2 | 777.1, 49.6 |
| band 0 at 0.80 VDD (MHz), duty (%) | 1492.8, 48.8 | 1054.1, 48.1 | 2080.3, 49.6 |
| level shifter current at band 0 (µA) | 174 | 121 | 245 |
| toggles (full swing at OUT) | 1 | 1 | 1 |

The vco bench of signoff/vco.toml (benches/vco.sp, row drawn_top) runs band 0 at 0.80 VDD in the same way and prints f_high_mhz: 1491.1, 1054.3 and 2084.4 MHz at tt, ss_hot and ff_cold (`signoff run signoff/vco.toml` in the clean-clone CI run of c64558d, with the present pad driver as its load; 1491.0 and 2084.3 MHz at tt and ff_cold with the former driver).

### Driver bench

Command: `signoff sim signoff/pll.toml driver --corner CORNER`. A 720 MHz clock from a 0 to VDD source through 50 Ω with 100 ps edges drives the driver into 1 pF. The driver is a schematic block.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| tr_ps (10 to 90 %) | 110.9 | 131.2 | 92.1 | under 150 at ss_hot |
| tf_ps (90 to 10 %) | 94.9 | 121.6 | 68.7 | under 150 at ss_hot |
| i_vdd_ma | 1.888 | 1.807 | 1.969 | |
| power_mw | 3.40 | 3.09 | 3.72 | 3.5 at tt |

## Design failures and fixes

The first ring had 8 µm switches per unit. The MIM capacitance moves by +15 % at ss_hot and -13 % at ff_cold while the transistor capacitance hardly moves, so the ratio of a unit to the node capacitance changed by ±9 % between the corners. The band span of at least 2.6 at ff_cold then forced a 27 % step at ss_hot, and no unit size met both. The narrow switches described above fixed it, with steps of 23.4 % at ss_hot and a span of 2.69 at ff_cold.

Without the fixed capacitor, band 0 ran at 1.5 GHz at V_MID at tt and the targets sat in bands 5 to 7, so ff_cold would have needed REACH for most of the range. A fixed MIM per node was chosen over wider devices because it lowers the frequency without more current.

The first level shifter had an lvt PMOS in the self-biased inverter. Its overdrive at the trip point was twice the NMOS's, the two edges differed, and the duty fell to 41 % at 960 MHz. Regular-Vt devices on both sides fixed it.

The first ring bench measured a fixed window after settling. At ss_hot, band 7 at V_LOW runs at 107 MHz and the window held only one full period, so the measurement divided by zero. The bench now measures at least two periods and lengthens the run when the second edge is missing.

## Open items

The band split at V_MID is wider across corners than the architecture assumed. Band 0 at ff_cold runs 2.03 times faster than at ss_hot, against 1.49, because V_MID follows VDD and the MIM corner adds to the transistor corner.

Magic extracts about 5 fF between the plates of every MIM unit on top of the kit model's own perimeter term, so each node's figure counts that fringe twice and the extracted ring is slightly pessimistic (doc/blocks/layout.md).

Each corner of the ring bench takes 3.5 to 4.5 min of CPU time, most of it in the 45 ns that the regulator needs to settle after each start.
