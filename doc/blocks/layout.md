# Oscillator layout

The oscillator cell `vco` is drawn in Magic from the kit's device generators by one script, layout/vco.tcl. `make layout` runs it in build/layout and writes vco.mag, the generated device cells and vco.gds. The cell is 114.0 µm wide and 76.35 µm high (vco.area_um2 = 8703.9 µm²) and passes DRC and LVS against spice/vco.spice.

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

The six band gate buffer inverters sit in a row left of the first column. The level shifter sits right of the third column: its two inverters, the 5 µm coupling capacitor above them and the 270 µm res_high_po_0p35 resistor beside them. The resistor is a twelve-segment snake of 22.75 µm segments, which Magic extracts as 270 µm.

Each node is a metal3 track 57.9 µm long that spans all three columns. Three drops reach every node: the gate drop (metal2) and the capacitor drop (metal4) in its own column, and the drain drop (metal2) from the stage before. Every drop crosses all three tracks whichever track it lands on, so the three nodes have the same wire lengths and the same crossings. The third buffer copy's output, rout, leaves the third column to the right in metal2 and climbs to the coupling capacitor's top plate. The outputs d1 and d2 of the other two copies end at their drains.

The schematic's W with nf is the total width, and the Magic generator's w is the width of one finger. The ring NMOS is therefore drawn as four 4 µm fingers and the ring PMOS as eight 5.5 µm fingers. LVS merges parallel devices, so the 8 µm PMOS of each buffer copy is drawn as two 4 µm fingers. The 8 µm bit 2 switch is drawn as one 8 µm finger, because at L = 0.15 µm the generator puts the gate contacts of two fingers on opposite sides.

## Wells and taps

Every transistor has the generator's guard ring with metal1 on the side facing its supply. NMOS guard rings are p-taps on VSS. Every PMOS has its own n-well with an n-tap guard ring. The source of every transistor is on its body's net, so the source fingers run straight into the guard ring's metal1. The ring PMOS, the buffer copy PMOS and the gate buffer PMOS have their n-wells on VREG (the six gate buffer wells are joined into one). The two level shifter PMOS have their n-wells on VDD, more than 8 µm from the nearest VREG well. The resistor's guard ring is a p-tap on VSS. VSS is the only net that taps the substrate.

## Metal layers

| Layer | Carries |
|---|---|
| li | device contacts and guard rings, inside the generated cells only |
| metal1 | source and drain fingers, gate bars and gate lines, the VSS, VREG, VDD and switch VSS rails, the band inputs, x in the level shifter |
| metal2 | drain joins, gate and drain drops, the g0 to g2 tracks, bottom plate routes to the switches, rout, y, OUT |
| metal3 | MIM bottom plates and the joins of units of one bit, the n1 to n3 tracks |
| metal4 | MIM top plates, the top plate bus and drop of each column, rout at the coupling capacitor |

Other metal3 stays at least 1.34 µm from every MIM (capm.11). Each via2 onto a bottom plate sits in the plate's wide right-hand margin, clear of the MIM (capm.8).

## Ports

The ports are labels on metal in the top cell, made with `port make` in the order below. The nodes n1, n2 and n3 carry plain labels on their tracks (no ports), so that the benches can probe v(xvco.n1). Every other inner net is labelled the same way with its schematic name (d1, d2, rout, x, y, g0 to g2, gb0 to gb2 and the band plates s10 to s32), so that the project's own extraction keeps the names that the benches probe.

| Order | Port | Layer | Use |
|---|---|---|---|
| 1 | VDD | metal1 | power |
| 2 | VREG | metal1 | power |
| 3 | VSS | metal1 | ground |
| 4 | B0 | metal1 | signal |
| 5 | B1 | metal1 | signal |
| 6 | B2 | metal1 | signal |
| 7 | OUT | metal2 | signal |

## Wiring capacitance

The figures below are the sums of the capacitors on each net in the extracted netlist build/extracted/vco.spice, written by `signoff extract signoff/vco.toml vco` (capacitance only, no threshold). Over the whole cell the extracted capacitance is 392.8 fF (vco.wiring_fF).

| Net | Total (fF) | To VSS | To VREG | To the other ring nodes | To its own band nets | Other |
|---|---|---|---|---|---|---|
| n1 | 73.0 | 19.1 | 9.8 | 7.5 | 35.4 | 1.2 |
| n2 | 73.0 | 17.7 | 9.8 | 9.0 | 35.4 | 1.1 |
| n3 | 73.0 | 18.8 | 10.2 | 7.6 | 35.4 | 1.1 |

The three nodes agree within 0.1 %. Most of each total is not wiring. Magic extracts about 5 fF of edge capacitance between the top and bottom plate of every MIM unit. The kit's MIM model already holds a perimeter term (0.19 fF/µm at tt, 5.1 fF for a 6.7 µm unit), so the extracted netlist counts that fringe twice and the extracted ring is slightly pessimistic. For a node that is 35.4 fF to its own band nets s_k0 to s_k2, in series with an open switch in band 0, and about 4.8 fF of the VSS figure from the fixed capacitor. The remaining 33 fF or so of each node is the tracks and drops together with the coupling between the source and drain fingers inside the generated transistors. This is above the 20 fF wire estimate that the schematic carried, and the extracted cell still meets its frequency row with a wide margin (see below).

| Net | Total (fF) |
|---|---|
| rout | 8.5 |
| x | 8.1 |
| y | 5.0 |
| d1, d2 | 3.7 |
| s10, s20, s30 | 10.3 |
| s11, s21, s31 | 19.1 |
| s12, s22, s32 | 34.6 |
| g0 | 13.6 |
| g1 | 14.4 |
| g2 | 12.6 |

## Merged netlist

`make layout` also writes build/layout/vco_merged.spice, the netlist that signoff/pll.toml simulates through the `extracted` key of its vco cell. layout/extract.tcl extracts the flattened GDS in Magic with the settings of `signoff extract` (capacitance only, no threshold), and pll/fingers.py then merges the parallel fingers into one transistor each, written as the schematic writes it (w the total width, nf the finger count, and each terminal's junction area and perimeter summed over its fingers). It holds 37 transistors in place of Magic's 70 and the same 392.8 fF as build/extracted/vco.spice (73.0 fF on each of n1, n2 and n3). The runs build/extract_ring_before and build/extract_ring_after (ring bench at tt, the same extracted layout with and without the merge, started together on a loaded machine) took 259.8 s and 213.2 s of CPU, and no band frequency at V_LOW, V_MID or V_HIGH moved by more than 0.03 %. The vco_output bench took 54.3 s and 45.9 s (build/extract_vco_output_before and build/extract_vco_output_after). signoff/vco.toml keeps signoff's own extraction, so the cell's sign-off still simulates Magic's netlist one finger per device.

## Verification

Command: `signoff run signoff/vco.toml` from the project root.

| Check | Result |
|---|---|
| DRC, KLayout deck | 0 errors |
| DRC, Magic full rules | 0 errors |
| LVS against spice/vco.spice | match |
| faults (tests/faults/vco_band_unit_open.patch) | caught by LVS |

The planted fault leaves one bit 2 unit of n2 without its switch. LVS then finds one more net than the schematic, and one more MIM capacitor once parallel units are merged.

The vco bench (benches/vco.sp) runs the extracted cell in band 0 at V_REG = 0.80 VDD, loaded by the divider and the pad driver. The figures below are from `signoff run signoff/vco.toml` in the clean-clone CI run of c64558d, on the extracted netlist.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| f_high_mhz (row drawn_top) | 1491.1 | 1054.3 | 2084.4 | at least 720 |
