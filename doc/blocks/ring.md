# Ring oscillator, level shifter and pad driver

## Ring

The ring is three inverters on V_REG with their n-wells on V_REG. The NMOS is nfet_01v8_lvt at L = 0.30 µm (16 µm, four fingers). The PMOS is pfet_01v8_lvt at 0.35 µm, the shortest length the kit allows for that device (44 µm, eight fingers). The regular pfet_01v8 has almost no drive at 0.8 V, so the PMOS must be lvt. The NMOS is lvt as well. A regular NMOS also oscillates at V_LOW at ss_hot, but it raises K_VCO VDD / f at V_MID from 2.9 to 3.5, which the supply-pushing budget cannot carry.

Each stage node carries one fixed 83 fF MIM capacitor and binary-weighted band capacitors made of 1, 2 and 4 identical 94 fF MIM units, each group switched to VSS by an nfet_01v8_lvt. B2..B0 is the band code, band 0 switches no capacitor in and is the fastest. The fixed capacitor brings band 0 down from about 1.5 GHz to 1.1 GHz at V_MID at tt, so that the targets fall in the middle bands. The band inputs arrive at VDD levels and pass through two small inverters on V_REG, so the switch gates swing between 0 and V_REG. A gate at VDD would let VDD ripple modulate the switch resistance and reach the frequency past the regulator.

The switches are 2 µm wide per unit on purpose. Their RC (about 60 ps at V_MID at tt, 270 ps at 0.8 V at ss_hot) removes a little more of the capacitor's effect in the fast bands, where the edges are short, than in the slow bands. This evens out the band steps. At tt the largest step falls from 25 % to 22 % while the span grows slightly. Band 7 at V_LOW at ss_hot runs within 4 % of its frequency with switches four times wider, so the capacitors still act almost fully at the lowest supply.

OUT is an inverter on V_REG driven from one ring node. The two other nodes drive identical inverters with open outputs, so every node carries the same load.

| Port | Direction | Function |
|---|---|---|
| VREG | supply | regulated ring supply |
| VSS | supply | ground |
| B0, B1, B2 | input | band code at VDD levels, B0 is the LSB |
| OUT | output | ring clock, 0 to V_REG |

## Level shifter

The level shifter couples IN through a 53 fF MIM capacitor into an inverter on VDD that a 250 kΩ res_high_po resistor holds at its trip point. A second inverter, a scaled copy of the first, gives the rail-to-rail clock. Both inverters use regular-Vt devices of equal overdrive at the trip point, so rising and falling edges are alike and the duty stays near 50 %. The RC of the bias network is about 16 ns, which puts the high-pass corner near 10 MHz and means the output needs about 60 ns to settle after power-up or after the input starts.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| IN | input | ring clock, 0.8 to 1.5 V swing |
| OUT | output | clock at VDD levels |

## Pad driver

The driver is a chain of four inverters on VDD with a taper of about 3.5, ending in 44 µm of NMOS and 120 µm of PMOS. It is non-inverting. The last stage is sized for edges under 150 ps at ss_hot into 1 pF, and no larger, because the 1 pF load alone takes 2.3 mW of the 3.5 mW budget at 720 MHz.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| IN | input | clock from the level shifter |
| OUT | output | pad, 1 pF |

## Measured figures

All figures below are from the schematic with junction areas and wire-load estimates. The ring bench runs the ring with the regulator (V_REG from its CAL preset network), the loop filter and the bias block, and loads the ring with the level shifter, the driver and 1 pF. Each point is one transient of 45 ns of settling followed by the measurement window.

### Ring bench

Command: `signoff sim signoff/pll.toml ring --corner CORNER` from the project root.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| f_low_mhz (band 7 at V_LOW) | 160.2 | 107.3 | 255.8 | below 450 |
| f_high_mhz (band 0 at V_HIGH) | 1640 | 1199 | 2282 | above 960 |
| overlap_mhz | 423 | 297 | 612 | at least 15 |
| band_ratio_mid | 2.88 | 3.02 | 2.69 | at least 2.6 |
| max_step_pct | 21.8 | 23.4 | 19.8 | at most 25 |
| vreg_low_v | 0.846 | 0.806 | 0.891 | 0.47 VDD |
| vreg_mid_v | 1.172 | 1.116 | 1.232 | 0.65 VDD |
| vreg_high_v | 1.449 | 1.405 | 1.517 | 0.80 VDD |
| i_ring_mid_ma (largest band) | 1.32 | 0.94 | 1.92 | 1 to 3 at 720 MHz |

Band table at tt (MHz) from the same run. The ring current at V_MID is 1.29 to 1.32 mA in every band, so at 720 MHz the ring takes about 2.4 mW from VDD through the pass device.

| Band | V_LOW | V_MID | V_HIGH |
|---|---|---|---|
| 0 | 509.7 | 1138.4 | 1640.3 |
| 1 | 411.9 | 942.8 | 1390.8 |
| 2 | 324.5 | 774.0 | 1160.9 |
| 3 | 269.7 | 655.0 | 989.9 |
| 4 | 229.0 | 560.5 | 850.4 |
| 5 | 200.4 | 492.9 | 749.1 |
| 6 | 177.9 | 438.0 | 666.3 |
| 7 | 160.2 | 395.0 | 601.2 |

At V_MID the bands span 265.7 to 802.5 MHz at ss_hot and 607.3 to 1631 MHz at ff_cold. Band 7 at ff_cold is above 560 MHz, so a 560 MHz target at ff_cold needs the REACH step at V_LOW, where band 7 runs at 256 MHz.

### Oscillator gain

K_VCO is the slope between 0.62 VDD and 0.68 VDD, from a scratch sweep with V_REG from a source through 2 Ω and the level shifter as the load (`ngspice -b kvco_CORNER.sp` in the ring scratch folder, same ring netlist). The frequencies at V_MID sit 1 to 1.5 % below the ring bench, because the regulator holds V_MID 2 to 5 mV above 0.65 VDD.

| Band | tt (MHz/V) | K_VCO VDD / f, tt | ss_hot (MHz/V) | K_VCO VDD / f, ss_hot | ff_cold (MHz/V) | K_VCO VDD / f, ff_cold |
|---|---|---|---|---|---|---|
| 0 | 1885 | 3.01 | 1402 | 3.03 | 2442 | 2.86 |
| 1 | 1648 | 3.18 | 1222 | 3.16 | 2155 | 3.03 |
| 2 | 1406 | 3.30 | 1039 | 3.32 | 1865 | 3.13 |
| 3 | 1212 | 3.36 | 888 | 3.38 | 1627 | 3.19 |
| 4 | 1046 | 3.39 | 757 | 3.42 | 1423 | 3.22 |
| 5 | 924 | 3.41 | 663 | 3.43 | 1269 | 3.24 |
| 6 | 823 | 3.41 | 585 | 3.43 | 1140 | 3.25 |
| 7 | 744 | 3.42 | 526 | 3.43 | 1036 | 3.26 |

K_VCO VDD / f is 2.9 to 3.4 at V_MID, about twice the 1.6 that the pushing and bandwidth budgets assumed. V_MID is only about 2.4 times the NMOS threshold, so the drive current rises steeply with V_REG. With 36 dB of regulator rejection and 2 mV/V from V_REF, supply pushing would reach 3.4 × 0.018 = 0.061 %/%, above the 0.05 %/% limit. The regulator needs at least 39 dB of rejection from 100 kHz to 5 MHz at the worst lock point for the pushing row to close.

### Level shifter bench

Command: `signoff sim signoff/pll.toml level_shifter --corner CORNER`. The input is a 50 % pulse through 50 Ω with 100 ps edges, and the output drives the pad driver with 1 pF and a prescaler-sized inverter.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| duty at 450 MHz, 0.8 V swing (%) | 50.67 | 50.03 | 51.05 |
| duty at 450 MHz, 1.5 V swing (%) | 50.48 | 50.39 | 50.66 |
| duty at 960 MHz, 0.8 V swing (%) | 50.32 | 49.39 | 51.21 |
| duty at 960 MHz, 1.5 V swing (%) | 50.71 | 50.36 | 51.13 |
| toggles | 1 | 1 | 1 |
| power at 720 MHz, 1.17 V swing (mW) | 0.095 | 0.089 | 0.102 |

With the ring itself as the source (scratch deck `duty.sp`, band 3 at V_MID) the level-shifter output duty is 49.0 % at tt, 48.6 % at ss_hot and 49.4 % at ff_cold, and the pad duty is 49.4 %, 48.3 % and 50.8 %.

### Driver bench

Command: `signoff sim signoff/pll.toml driver --corner CORNER`. A 720 MHz clock passes through the level shifter on its own supply into the driver and 1 pF.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| tr_ps (10 to 90 %) | 110.9 | 131.3 | 92.1 | under 150 at ss_hot |
| tf_ps (90 to 10 %) | 94.9 | 121.6 | 68.8 | under 150 at ss_hot |
| i_vdd_ma | 1.888 | 1.807 | 1.969 | |
| power_mw | 3.40 | 3.09 | 3.72 | 3.5 at tt |

## Design failures and fixes

The first ring had 8 µm switches per unit. The MIM capacitance moves by +15 % at ss_hot and -13 % at ff_cold while the transistor capacitance hardly moves, so the ratio of a unit to the node capacitance changed by ±9 % between the corners. The band span of at least 2.6 at ff_cold then forced a 27 % step at ss_hot, and no unit size met both. The narrow switches described above fixed it, with steps of 23.4 % at ss_hot and a span of 2.69 at ff_cold.

Without the fixed capacitor, band 0 ran at 1.5 GHz at V_MID at tt and the targets sat in bands 5 to 7, so ff_cold would have needed REACH for most of the range. A fixed MIM per node was chosen over wider devices because it lowers the frequency without more current.

The first level shifter had an lvt PMOS in the self-biased inverter. Its overdrive at the trip point was twice the NMOS's, the two edges differed, and the duty fell to 41 % at 960 MHz. Regular-Vt devices on both sides fixed it.

The first ring bench measured a fixed window after settling. At ss_hot, band 7 at V_LOW runs at 107 MHz and the window held only one full period, so the measurement divided by zero. The bench now measures at least two periods and lengthens the run when the second edge is missing.

## Open items

The band split at V_MID is wider across corners than the architecture assumed. Band 0 at ff_cold runs 2.03 times faster than at ss_hot, against 1.49, because V_MID follows VDD and the MIM corner adds to the transistor corner. Targets from 560 to 607 MHz at ff_cold therefore rely on REACH, and the logic bench must search against this band table.

The schematic range has wide margin at every corner, but the layout has not been drawn, and the estimate of 0.45 to 0.8 of the bare schematic has not been checked on this ring. Against the bare schematic (1272 MHz in band 0 and 401 MHz in band 7 at V_MID at tt, scratch deck bare_tt.sp, the same sweep without the Cw elements), the wire-load estimates slow band 0 by 11 % and band 7 by 2 %. The extracted ring may well run slower than this loaded schematic.

Each corner of the ring bench takes 3.5 to 4.5 min of CPU time, most of it in the 45 ns that the regulator needs to settle after each start.
