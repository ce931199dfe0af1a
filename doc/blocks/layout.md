# Oscillator layout

The oscillator cell `vco` is drawn in Magic from the kit's device generators by one script, layout/vco.tcl. `make layout` runs it in build/layout and writes vco.mag, the generated device cells and vco.gds. The cell is 114.3 µm wide and 82.75 µm high (vco.area_um2 = 9458.3 µm², 8703.9 µm² before the guard rings) and passes DRC and LVS against spice/vco.spice.

![Drawn oscillator cell](../plots/vco_layout.png)

Figure: the drawn cell as written to build/layout/vco.gds by `make layout`, plotted by `make layout-plot`. It shows the drawn geometry. Every capacitance and frequency below comes from the extracted netlist of the same GDS.

## Floorplan

The ring is three identical columns on a 24 µm pitch, with stage k in column k. Stage k takes n_k and drives the next node (n2, n3, n1 in turn). Each column holds, from the bottom up:

- the stage NMOS and the NMOS of its output buffer copy, on the VSS rail,
- the gate line of n_k in metal1, between the NMOS and PMOS rows,
- the stage PMOS and the PMOS of the buffer copy, under the VREG rail,
- the three node tracks n1, n2 and n3,
- the band gate tracks g0, g1 and g2,
- the three band switches (bit 2, bit 0, bit 1 from left to right) under their own VSS rail,
- the eight MIM capacitors of n_k, two wide and four high.

| Row of the capacitor array | Left | Right |
|---|---|---|
| 4 (top) | bit 2, unit c | bit 2, unit d |
| 3 | bit 2, unit a | bit 2, unit b |
| 2 | bit 1, unit a | bit 1, unit b |
| 1 | bit 0 | fixed load (6.3 µm) |

The six band gate buffer inverters sit in a row left of the first column. The level shifter sits right of the third column, outside the ring's guard rings and in its own (see below). Its NMOS row holds, from left to right, the EN inverter's NMOS, the pull-down on x, the input inverter's NMOS and the output inverter's NMOS, with the three PMOS above them in one N-well. The 5 µm coupling capacitor lies over the NMOS row, because over the well its bottom plate (x) took 1.3 fF more from VDD. Above the well are the enable switch and the two halves of the feedback resistor, res_high_po_0p35 snakes of six 23.1 µm segments, which Magic extracts as 135.09 µm each. The switch sits between the two halves' inner terminals (rf_end and rf_mid), so that x and y reach the outer terminals.

Each node is a metal3 track 57.9 µm long that spans all three columns. Three drops reach every node: the gate drop (metal2) and the capacitor drop (metal4) in its own column, and the drain drop (metal2) from the stage before. Every drop crosses all three tracks whichever track it lands on, so the three nodes have the same wire lengths and the same crossings. The third buffer copy's output, rout, leaves the third column to the right in metal2, crosses the shifter's rings in metal3 and drops in metal4 to the coupling capacitor's top plate. The outputs d1 and d2 of the other two copies end at their drains.

The schematic's W with nf is the total width, and the Magic generator's w is the width of one finger. The ring NMOS is therefore drawn as four 4 µm fingers and the ring PMOS as eight 5.5 µm fingers. LVS merges parallel devices, so the 8 µm PMOS of each buffer copy is drawn as two 4 µm fingers. The 8 µm bit 2 switch is drawn as one 8 µm finger, because at L = 0.15 µm the generator puts the gate contacts of two fingers on opposite sides.

## Guard rings

The ring, its loads, the band switches and the gate buffers sit inside a continuous substrate ring on VSS. An N-well ring on VDD runs outside it, and the level shifter has its own rings beyond a gap. Every ring is continuous in its tap, local interconnect and metal1, with a row of contacts along its middle, so every signal crosses a ring in metal2 or above.

| Ring | Layers and widths | Tied to | Encloses |
|---|---|---|---|
| substrate ring | P+ tap and li 0.5 µm, metal1 1.0 µm | VSS. Its bottom side is the stages' VSS rail, and the band switches' VSS rail ends on both of its sides | the gate buffers and the three ring columns with their buffer copies, band switches and MIM capacitors |
| N-well ring | N-well 1.3 µm, N+ tap and li 0.5 µm, metal1 1.0 µm | VDD, through a metal2 link to the shifter's tap ring | the substrate ring, 2.05 µm out (centre to centre) |
| shifter substrate ring | P+ tap and li 0.5 µm, metal1 1.0 µm | VSS, through a metal2 link from the corner of the substrate ring, which carries the VSS port | the whole level shifter with its resistor halves and coupling capacitor |
| shifter tap ring | N+ tap and li 0.5 µm, metal1 0.8 µm, in one N-well 0.4 µm beyond the tap | VDD, at the VDD port | the shifter's three PMOS |

The shifter's substrate ring begins 2.9 µm beyond the N-well ring's well edge. The nearest shifter device (the edge of its guard ring) is then 12.0 µm from the third column's devices, against 8.5 µm before. The shifter's tap ring keeps 0.38 µm of implant spacing from the PMOS guard rings (nsdm.1 of the KLayout deck). Its gate lines cross it in metal2 through a jog 0.75 µm left of the gate, beside the drain's metal2. The two resistor halves and the enable switch have their own p-tap guard rings inside the shifter's substrate ring. The halves' guard rings are strapped in metal1 to its sides, and the switch's to its right side.

Inside the rings, every transistor has the generator's guard ring with metal1 on the side facing its supply. NMOS guard rings are p-taps on VSS. Every PMOS has its own n-well with an n-tap guard ring. The source of every transistor on its body's net runs straight into the guard ring's metal1. The enable switch is the exception: both its terminals are resistor nodes, and its fingers rise in metal1 to the two inner resistor terminals. The ring PMOS, the buffer copy PMOS and the gate buffer PMOS have their n-wells on VREG (the six gate buffer wells are joined into one). The shifter's three PMOS wells are merged into its one well on VDD. VSS is the only net that taps the substrate.

## Metal layers

| Layer | Carries |
|---|---|
| li | device contacts and guard rings, the four tap rings |
| metal1 | source and drain fingers, gate bars and gate lines, the four tap rings, the VREG and switch VSS rails, the band inputs inside the ring, the resistor terminals, rf_mid and rf_end |
| metal2 | drain joins, gate and drain drops, the g0 to g2 tracks, bottom plate routes to the switches, the shifter's gate crossings, x, y, en_bar, the VSS and VDD links between the rings, every port out to the edge, rout up to the gap between the rings |
| metal3 | MIM bottom plates and the joins of units of one bit, the n1 to n3 tracks, rout across the shifter's rings |
| metal4 | MIM top plates, the top plate bus and drop of each column, rout down to the coupling capacitor |

Other metal3 stays at least 1.34 µm from every MIM (capm.11). Each via2 onto a bottom plate sits in the plate's wide right-hand margin, clear of the MIM (capm.8).

## Ports

The ports are labels on metal2 at the cell's edge, made with `port make` in the order below. VREG enters at the left edge and the others at the bottom edge. The nodes n1, n2 and n3 carry plain labels on their tracks (no ports), so that the benches can probe v(xvco.n1). Every other inner net is labelled the same way with its schematic name (d1, d2, rout, x, y, rf_mid, rf_end, en_bar, g0 to g2, gb0 to gb2 and the band plates s10 to s32), so that the project's own extraction keeps the names that the benches probe.

| Order | Port | Layer | Use |
|---|---|---|---|
| 1 | VDD | metal2 | power |
| 2 | VREG | metal2 | power |
| 3 | VSS | metal2 | ground |
| 4 | EN | metal2 | signal |
| 5 | B0 | metal2 | signal |
| 6 | B1 | metal2 | signal |
| 7 | B2 | metal2 | signal |
| 8 | OUT | metal2 | signal |

## Wiring capacitance

The figures below are the sums of the capacitors on each net in the extracted netlist build/extracted/vco.spice, written by `signoff extract signoff/vco.toml vco` (capacitance only, no threshold). Over the whole cell the extracted capacitance is 536.0 fF (vco.wiring_fF), of which 127.7 fF is the VDD N-wells' junction to the substrate (VDD to VSS). The figures are from commit f96318f.

| Net | Total (fF) | To VSS | To VREG | To the other ring nodes | To its own band nets | Other |
|---|---|---|---|---|---|---|
| n1 | 73.1 | 19.1 | 9.8 | 7.5 | 35.4 | 1.3 |
| n2 | 73.0 | 17.7 | 9.8 | 9.0 | 35.4 | 1.1 |
| n3 | 73.1 | 18.8 | 10.2 | 7.6 | 35.4 | 1.1 |

The three nodes agree within 0.2 %, and the rings moved none of them by more than 0.1 fF. Most of each total is not wiring. Magic extracts about 5 fF of edge capacitance between the top and bottom plate of every MIM unit. The kit's MIM model already holds a perimeter term (0.19 fF/µm at tt, 5.1 fF for a 6.7 µm unit), so the extracted netlist counts that fringe twice and the extracted ring is slightly pessimistic. For a node that is 35.4 fF to its own band nets s_k0 to s_k2, in series with an open switch in band 0, and about 4.8 fF of the VSS figure from the fixed capacitor. The remaining 33 fF or so of each node is the tracks and drops together with the coupling between the source and drain fingers inside the generated transistors. This is above the 20 fF wire estimate that the schematic carried, and the extracted cell still meets its frequency row with a wide margin (see below).

| Net | Total (fF) |
|---|---|
| rout | 9.8 |
| x | 11.1 |
| y | 5.9 |
| d1, d2 | 3.7 |
| s10, s20, s30 | 10.3 |
| s11, s21, s31 | 19.1, 19.1, 19.3 |
| s12, s22, s32 | 35.2, 35.2, 35.7 |
| g0 | 13.6 |
| g1 | 14.4 |
| g2 | 12.6 |
| rf_mid, rf_end | 1.4 |
| en_bar | 2.6 |
| EN | 5.0 |

Before the rings x held 8.1 fF, y 5.0 fF and rout 8.5 fF. x now also carries the pull-down's drain and a longer route to its resistor half, and 1.9 fF of it is to VDD (0.5 fF before).

## Merged netlist

`make layout` also writes build/layout/vco_merged.spice, the netlist that signoff/pll.toml simulates through the `extracted` key of its vco cell. layout/extract.tcl extracts the flattened GDS in Magic with the settings of `signoff extract` (capacitance only, no threshold), and pll/fingers.py then merges the parallel fingers into one transistor each, written as the schematic writes it (w the total width, nf the finger count, and each terminal's junction area and perimeter summed over its fingers). It holds 41 transistors in place of Magic's 74 and the same 536.0 fF as build/extracted/vco.spice (73.0 to 73.1 fF on each of n1, n2 and n3).

Magic writes the capacitors in a different order, under other names, on every extraction, and ngspice's figures moved slightly with the order. pll/fingers.py therefore writes the devices in Magic's order, which did not change over three extractions, and then the capacitors sorted by their two nets (in name order) and value and renumbered from C0. Two runs of `make layout` give the same build/layout/vco_merged.spice, byte for byte.

Before the rings, when the cell held 37 transistors (70 fingers), the runs build/extract_ring_before and build/extract_ring_after (ring bench at tt, the same extracted layout with and without the merge, started together on a loaded machine) took 259.8 s and 213.2 s of CPU, and no band frequency at V_LOW, V_MID or V_HIGH moved by more than 0.03 %. The vco_output bench took 54.3 s and 45.9 s (build/extract_vco_output_before and build/extract_vco_output_after). signoff/vco.toml keeps signoff's own extraction, so the cell's sign-off still simulates Magic's netlist one finger per device.

## Verification

Command: `signoff run signoff/vco.toml` from the project root.

| Check | Result |
|---|---|
| DRC, KLayout deck | 0 errors |
| DRC, Magic full rules | 0 errors |
| LVS against spice/vco.spice | match, 68 devices and 8 ports |
| faults (tests/faults/vco_band_unit_open.patch) | caught by LVS |

The planted fault leaves one bit 2 unit of n2 without its switch. LVS then finds one more net than the schematic, and one more MIM capacitor once parallel units are merged.

The vco bench (benches/vco.sp) runs the extracted cell in band 0 at V_REG = 0.80 VDD with EN at VDD, loaded by the divider and the pad driver. The figures below are from `signoff run signoff/vco.toml` on the extracted netlist, on commit f96318f with the rings, and in a copy of ec9b7e0 outside the repository before them (the clean-clone CI run of c64558d gave the same figures).

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| f_high_mhz (row drawn_top), with the rings | 1488.0 | 1052.2 | 2080.0 | at least 720 |
| f_high_mhz, before the rings | 1491.1 | 1054.3 | 2084.4 | at least 720 |

The ring bench (benches/ring.sp) at tt ran on the extracted cell of commit f96318f from a copy of the project outside the repository, whose XVCO line alone gained EN at VDD, because the ring bench of this commit still instantiates the cell without EN. The same bench in a copy of ec9b7e0 gave the figures before the rings. Frequencies in MHz.

| Band | V_LOW before | V_LOW after | V_MID before | V_MID after | V_HIGH before | V_HIGH after |
|---|---|---|---|---|---|---|
| 0 | 457.7 | 456.6 | 1033.8 | 1031.6 | 1493.7 | 1490.7 |
| 1 | 370.6 | 369.8 | 857.2 | 855.5 | 1267.6 | 1265.1 |
| 2 | 295.9 | 295.5 | 710.0 | 708.9 | 1065.4 | 1063.9 |
| 3 | 247.4 | 247.0 | 602.7 | 601.9 | 910.9 | 909.7 |
| 4 | 210.8 | 210.8 | 517.6 | 517.6 | 784.8 | 784.8 |
| 5 | 185.4 | 185.4 | 456.7 | 456.6 | 693.4 | 693.3 |
| 6 | 165.4 | 165.4 | 407.8 | 407.8 | 619.6 | 619.6 |
| 7 | 149.4 | 149.4 | 368.8 | 368.8 | 560.3 | 560.3 |

Bands 0 to 3 run 0.13 to 0.24 % slower with the rings, and bands 4 to 7 move by under 0.02 %. Against tests/cases/band_table_tt.csv every band is within 0.24 %. The range rows hold with the same margins: 149.39 MHz at band 7 and V_LOW (at most 560), 1490.7 MHz at band 0 and V_HIGH (at least 720), a span of 2.797 against 2.803 (at least 2.6) and a largest step of 20.68 % against 20.73 % (at most 25). Started together on the same machine, the two runs took 179.8 s and 165.3 s of CPU, so the cell with the enable devices and the rings costs the ring bench about 9 % more at tt.
