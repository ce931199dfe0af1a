# Charge pump

The charge pump (spice/pump.spice) is a current-steering pump with cascoded sources. A PMOS source and an NMOS sink of 40 µA × T / 32 run all the time, where T is the pump trim from 16 to 47 (40 µA at the nominal T = 32), and each is steered by a differential switch pair either to V_CP or to a dump node. The dump node is held at V_REF by the pump's own unity-gain buffer, so the dump branch returns to V_REF while no pump current reaches the V_REF net, which carries only the buffer's input gate. With UP and DN both low, both currents go to the dump node, which is the pump-off state used in CAL and with PUMP_EN low. In pll_core the PFD's UP drives the pump's DN and the PFD's DN drives the pump's UP, because the op-amp integrator inverts. Every figure below is from the schematic with junction areas and estimated wire loads, and names the run that made it.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.8 V rail |
| VSS | supply | ground |
| UP, UPB | input, logic | UP high steers the source into VCP, UPB is its complement |
| DN, DNB | input, logic | DN high steers the sink onto VCP, DNB is its complement |
| IREF | input, current | 10 µA sourced by the bias block, sets I_CP = 4 × IREF × T / 32 |
| IBUF | input, current | 10 µA sourced by the bias block, biases the cascodes and the dump buffer |
| VREF | input | V_REF, the dump buffer's reference, a gate only |
| VCP | output | pump output, held at V_REF by the op-amp in lock |
| T0 to T4 | input, logic | trim code T - 16 from pll_ctrl, T0 the LSB, static levels at VDD |

## Current sources

The reference current, IREF × T / 32 from the trim below, enters a cascoded diode (XMN1 and XMN2, nfet_01v8, W/L = 16/2, with a 4/0.5 cascode whose gate is the common NMOS cascode bias). The reference unit therefore works at the same drain voltage as the four sink units and their 16/0.5 cascode, which keeps the ratio at 4.0 at every corner. A plain diode was tried first and lost current, because its drain sat far above the sinks' drains.

A fifth NMOS unit copies the reference into a wide-swing PMOS mirror of pfet_01v8 units (W/L = 40/2) with an lvt cascode (40/0.35 for the source, 10/0.35 for the input). The main PMOS devices use the standard threshold on purpose. Their V_SG leaves the input cascode enough drain voltage, whereas lvt main devices starved it at ff, 1.89 V and 105 °C and the UP current then ran above DN.

The cascode gates come from IBUF. A half unit draws 5 µA through a weak lvt PMOS diode (2/1) to make the PMOS cascode gate, and a copy of that PMOS drives a weak NMOS diode (0.7/2) for the NMOS cascode gate. This leaves the cascodes and switches enough headroom for V_CP from 0.6 to 1.2 V at 1.71 V, as the compliance figures below show.

The switches are lvt devices, PMOS 6/0.35 and NMOS 3.6/0.25. The PMOS pair needs the low threshold to conduct 40 µA at V_CP = 0.6 V, where its source is only about 1.0 V above ground. The NMOS size is set by the static phase error rather than by the current. Each steering edge puts channel charge and gate coupling of both pairs into V_CP, and the PMOS and NMOS parts cancel only near one ratio of gate areas. In the pump bench at tt without mismatch, the timing part of the error was +7.9 ps with an NMOS switch of 2/0.15, -15.6 ps with 6/0.35 (the PMOS size) and is -1.8 ps with 3.6/0.25. Its larger gate also loads the PFD's UP and UPB, which drive it, and widens UP at V_DD/2 by about 2 ps against DN.

The source current passes two mirror stages (the NMOS copy unit and the PMOS mirror) and the sink current one. A second stage for the sink would add its own mismatch rather than cancel the source's, so the units are instead drawn at four times the gate area of the first design (32 µm² NMOS, 80 µm² PMOS) at the same W/L. The overdrive stays near 0.12 V (NMOS) and 0.15 V (PMOS), so the cascode biases and the headroom are unchanged, and the threshold part of the mismatch is halved. The worst of the ten mismatch samples fell from 5.05 % to 2.70 %.

## Current trim

pll_ctrl sets I_CP from the band search's result through the bits T0 to T4, which carry T - 16, so that I_CP = 40 µA × T / 32 for T from 16 to 47. The trim scales the reference current that enters the XMN1/XMN2 diode, which feeds both the sink units and, through the fifth unit, the PMOS mirror of the source. Every device from XMN1's gate onwards keeps its size, so at T = 32 the UP/DN match is that of the untrimmed pump, and at every other code both sides see the same reference.

IREF enters a cascoded NMOS diode (XMN27/XMN28) identical to XMN1/XMN2, so the bias block's output sits at the voltage it had before (0.646 V at tt). An identical NMOS unit (XMN29/XMN30) copies the 10 µA into a PMOS diode of 32 units. The unit is pfet_01v8 of W/L = 1/4, 0.3125 µA at a gm/I near 9 V⁻¹, 1/32 of the nominal reference. The DAC is binary-weighted. A fixed group of 16 units and switched groups of 1, 2, 4, 8 and 16 units share the diode's gate, and their drains meet at the drain of XMN2, so that the reference is IREF × T / 32. Five switches and no decoder serve the five bits, and a code change moves whole groups on a gate whose current never changes. Each group is the unit repeated by m on the kit device, with mult set to the same count so that the kit scales the group's mismatch as that of so many units. Over 30 mismatch seeds at tt, a group of 16 by m and sixteen separate units gave the same spread of current, 0.80 % and 0.78 % (scratch deck /work/runs/pump/scratch/mc), and the group costs one device evaluation in place of sixteen. Wider devices or more fingers would not do: the kit's threshold depends on the total width and on nf, and in a scratch operating point a single device 16 µm wide gave 6.6 times the current of the 1 µm unit, and sixteen 1 µm fingers 12.3 times.

Each group's drain reaches XMN2's drain through an NMOS switch (nfet_01v8, L = 0.15 µm) whose gate is its trim bit. The switch sits in the drain of saturated units, so its resistance sets no current. The switch widths follow the group sizes, from 0.5 µm for T0 to 8 µm for T4, so every unit sees the same drop of about 1 mV, and the fixed group has its own switch with its gate at VDD for the same drop. A group whose switch is open carries no current, because its drain rises to VDD. The bits are static levels and load only these gates. With EN low IREF and IBUF are zero, so the trim draws nothing. The copy into the PMOS diode adds 10 µA to the pump's VDD current at every code, and the reference, now drawn from the pump's VDD, another 10 µA × T / 32.

The reference is slightly concave in T, because the units' drains rise with the current of XMN1 while the diode's does not. In operating points of the bias and pump alone (scratch deck /work/runs/pump/scratch/dac_sweep.py, with XMN1's drain current read at every code), the reference is 5.013, 10.022 and 14.715 µA at T = 16, 32 and 47 at tt, and its largest step is 3.1245 % of the T = 32 value at tt and ss_hot and 3.1246 % at ff_cold, at T = 16 or 17.

### I_CP at every trim

The blocks bench measures I_CP at every T with V_CP held at V_REF, UP alone and DN alone, an operating point each in one deck (pll/blocks.py, pump_deck and pump_figures). It refuses a run in which the bias gives less than 5 µA of IREF at any operating point, or in which V_REF leaves VDD/2 by more than 2.5 % or V_CP leaves V_REF by more than 1 mV. The plain names icp_up_ua and icp_dn_ua hold T = 32.

| Figure | Meaning |
|---|---|
| icp_up_ua_tT, icp_dn_ua_tT | I_CP into (UP) and out of (DN) VCP at trim T, 16 to 47 |
| trim_dnl_lsb | largest step's distance from the mean step of the end codes, in that mean step, the worse direction |
| trim_inl_lsb | largest distance from the line through the end codes, in the mean step, the worse direction |
| trim_step_max_pct, trim_step_min_pct | largest and smallest step in % of the same direction's current at T = 32 |

The table holds the currents in µA from the blocks runs /work/runs/pump/blocks_tt, blocks_ss_hot and blocks_ff_cold (`signoff sim signoff/pll.toml blocks --corner CORNER --out /work/runs/pump/blocks_CORNER`, schematic with the extracted oscillator).

| T | T4 to T0 | tt up | tt down | ss_hot up | ss_hot down | ff_cold up | ff_cold down |
|---|---|---|---|---|---|---|---|
| 16 | 00000 | 20.04 | 20.09 | 16.88 | 16.91 | 24.51 | 24.59 |
| 17 | 00001 | 21.29 | 21.34 | 17.94 | 17.96 | 26.04 | 26.13 |
| 18 | 00010 | 22.55 | 22.60 | 18.99 | 19.02 | 27.57 | 27.66 |
| 19 | 00011 | 23.80 | 23.85 | 20.05 | 20.08 | 29.10 | 29.20 |
| 20 | 00100 | 25.05 | 25.11 | 21.10 | 21.13 | 30.63 | 30.74 |
| 21 | 00101 | 26.30 | 26.36 | 22.15 | 22.19 | 32.15 | 32.29 |
| 22 | 00110 | 27.55 | 27.62 | 23.21 | 23.24 | 33.68 | 33.83 |
| 23 | 00111 | 28.80 | 28.88 | 24.26 | 24.30 | 35.21 | 35.37 |
| 24 | 01000 | 30.05 | 30.14 | 25.31 | 25.36 | 36.74 | 36.91 |
| 25 | 01001 | 31.30 | 31.39 | 26.36 | 26.41 | 38.27 | 38.46 |
| 26 | 01010 | 32.55 | 32.65 | 27.42 | 27.47 | 39.79 | 40.00 |
| 27 | 01011 | 33.80 | 33.91 | 28.47 | 28.53 | 41.32 | 41.55 |
| 28 | 01100 | 35.05 | 35.17 | 29.52 | 29.59 | 42.85 | 43.10 |
| 29 | 01101 | 36.29 | 36.42 | 30.58 | 30.64 | 44.37 | 44.65 |
| 30 | 01110 | 37.54 | 37.68 | 31.63 | 31.70 | 45.90 | 46.20 |
| 31 | 01111 | 38.79 | 38.94 | 32.68 | 32.76 | 47.43 | 47.75 |
| 32 | 10000 | 40.04 | 40.20 | 33.73 | 33.81 | 48.95 | 49.30 |
| 33 | 10001 | 41.29 | 41.47 | 34.78 | 34.87 | 50.47 | 50.86 |
| 34 | 10010 | 42.53 | 42.73 | 35.83 | 35.93 | 52.00 | 52.42 |
| 35 | 10011 | 43.78 | 43.99 | 36.89 | 36.99 | 53.52 | 53.98 |
| 36 | 10100 | 45.03 | 45.25 | 37.94 | 38.05 | 55.04 | 55.54 |
| 37 | 10101 | 46.27 | 46.52 | 38.99 | 39.11 | 56.57 | 57.10 |
| 38 | 10110 | 47.52 | 47.78 | 40.04 | 40.16 | 58.09 | 58.67 |
| 39 | 10111 | 48.77 | 49.05 | 41.09 | 41.22 | 59.61 | 60.24 |
| 40 | 11000 | 50.01 | 50.31 | 42.14 | 42.28 | 61.12 | 61.82 |
| 41 | 11001 | 51.25 | 51.58 | 43.19 | 43.34 | 62.64 | 63.39 |
| 42 | 11010 | 52.50 | 52.85 | 44.24 | 44.40 | 64.16 | 64.97 |
| 43 | 11011 | 53.74 | 54.12 | 45.28 | 45.46 | 65.67 | 66.55 |
| 44 | 11100 | 54.98 | 55.39 | 46.33 | 46.52 | 67.19 | 68.14 |
| 45 | 11101 | 56.23 | 56.66 | 47.38 | 47.58 | 68.70 | 69.73 |
| 46 | 11110 | 57.47 | 57.93 | 48.43 | 48.65 | 70.21 | 71.32 |
| 47 | 11111 | 58.71 | 59.21 | 49.48 | 49.71 | 71.72 | 72.92 |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim_dnl_lsb | 0.010 | 0.004 | 0.024 |
| trim_inl_lsb | 0.060 | 0.024 | 0.150 |
| trim_step_max_pct | 3.171 | 3.141 | 3.240 |
| trim_step_min_pct | 3.098 | 3.105 | 3.085 |
| largest UP step (%), at T = 16 | 3.1247 | 3.1244 | 3.1254 |
| largest DN step (%), at T = 46 | 3.1713 | 3.1406 | 3.2395 |
| UP - DN over their mean at T = 16, 32, 47 (%) | -0.21, -0.41, -0.85 | -0.13, -0.25, -0.47 | -0.32, -0.72, -1.65 |

The last three rows are worked out from the printed currents. The trim is monotonic at every corner, with its smallest step at 3.085 % of I_CP at T = 32. The steps of UP lie within 0.0004 points of the 3.125 % that the trim's LSB gives, while the steps of DN grow from T = 16 to 47 and reach 3.24 % at ff_cold. The reference itself stays below 3.125 % (above), so the growth comes from the sink mirror at high current. XMN1's drain sits 4 to 8 mV below the sink units' drains, because XMN2 (4 µm) and XMN7 (16 µm) fall in different width bins of the kit at the same current density, and at T = 47 both drains come within 34 mV (tt) and 11 mV (ff_cold) of V_DSAT under the fixed NMOS cascode bias. The sinks then gain on the reference as T rises, which also takes UP - DN from -0.41 % at T = 32 to -0.85 % at T = 47 at tt. A weaker cascode bias diode XMN14 would hold the sinks further from V_DSAT: in the scratch sweeps (/work/runs/pump/scratch/sweep.py) 0.42/3 brought the largest DN step at ff_cold to 3.1246 %, but at ss_hot it left XMN7 in triode with V_CP at 0.6 V and T = 47, and 0.42/2.5 still gave 3.128 % at ff_cold. It would also change the match at T = 32, so XMN14 is kept.

### Headroom

The trim leaves the switched branches and the output units as they were, so the headroom at T = 47 is that of the sources and sinks at 1.47 times their nominal current. At T = 47 and V_CP = 0.6 V the sink cascode XMN7 keeps a V_DS of 0.35 V against a V_DSAT of 0.14 V at ss_hot. The chargepump bench below holds I_CP at V_CP = 0.6 V and 1.2 V within 0.4 % of its value at V_REF at T = 32 and 47 at every corner (icp_*_t47_ua), and at T = 16 the scratch operating points gave under 0.2 %. The dump buffer absorbs the source current while DN is on, up to 71.7 µA at ff_cold and T = 47 against its eight IBUF sink units, and the dump node then sits 3.1 mV above V_REF (dump_offset_high_t47_mv), within the 10 mV of DR20. The crossings were not run with the trim. The lowest IBUF of the earlier crossing runs, 7.0 µA at ss, -40 °C and 1.71 V, gives 56 µA of sink capacity there, against an I_CP of about 43.5 µA at T = 47 scaled from that run's 29.6 µA at T = 32.

### Settling after a trim change

pll_ctrl changes the trim while the pump is off and dumping (CAL), and PUMP_EN rises only after a wait. A scratch transient (/work/runs/pump/settle/settle.py, bias and pump with UP and DN low, V_CP held at V_REF, a 0 V source in series with the source and sink cascodes, the bits stepped through 1 kΩ with 100 ps edges, Gear integration with a 0.5 ns step cap) gives the time from the code step until the current stays within 0.5 % of its final value:

| Corner | source, 16 to 47 (ns) | source, 47 to 16 (ns) | sink, 16 to 47 (ns) | sink, 47 to 16 (ns) |
|---|---|---|---|---|
| tt | 94 | 129 | 76 | 106 |
| ss_hot | 115 | 157 | 92 | 132 |
| ff_cold | 77 | 105 | 62 | 85 |

The worst is 157 ns, the source falling from T = 47 to 16 at ss_hot, where the PMOS mirror's gate is slowest. It is 7 reference cycles of 25 ns, and a wait of 10 cycles (250 ns) leaves 1.6 times margin. A 0.2 ns step cap changed the ss_hot figures by under 0.5 ns. With the trapezoidal method the sense sources carried a numerical ringing of ±0.4 µA from one time point to the next, which decayed over microseconds, so the deck uses Gear. The crossings were not run.

### Power-down

The powerdown bench holds every control of pll_core low, TRIM0 to TRIM4 among them (T = 16). There the pump draws 0.55, 7.52 and 0.25 nA at tt, ss_hot and ff_cold, against 0.43, 7.35 and 0.10 nA on the parent commit, and the whole core 29.5 nA, 264.1 nA and 4.720 µA (`signoff sim signoff/pll.toml powerdown --corner CORNER --out /work/runs/pump/powerdown_CORNER`, and /work/runs/pump/base_runs for the parent). The same decks with TRIM4 high (T = 32, /work/runs/pump/scratch/powerdown_t32, run with ngspice in the runs' models and cells) gave 0.72, 8.08 and 0.43 nA for the pump and 29.6 nA, 264.7 nA and 4.720 µA for the core. The closed T4 switch lets the subthreshold leakage of its 16 units reach XMN1, which adds 0.16 to 0.56 nA.

## Dump buffer

The buffer is a two-stage Miller op-amp in unity feedback. The non-inverting input is an lvt NMOS (16/1) whose gate is VREF, so the dump node follows V_REF, as the specification asks. The tail carries 20 µA from two IBUF units, and the load is an lvt PMOS mirror of 14/1, whose V_SG at 10 µA is that of the output device at 80 µA. The output is an lvt PMOS of 32/0.5 against eight IBUF sink units (80 µA), so the buffer can sink the full 40 µA with 40 µA to spare and can source without limit. Compensation is 0.66 pF of MIM with about 6.4 kΩ of res_high_po in series, and the dump node carries 2 pF of MIM to absorb pulse edges before the loop answers.

The input pair and the load mirror set the buffer's random offset, which moves the dump node and with it the static phase error (attempt 5 of doc/attempts/spe_mismatch.md). The first design's 8/1 pair and 4/0.5 mirror gave an offset sigma of 5.24 mV from the kit's mismatch coefficients, 73 % of its variance from the mirror. The mirror is now at L = 1 µm and the pair twice as wide, which gives 2.74 mV (2.16 mV over 40 seeds of a scratch deck, against 4.16 mV before). The pair is no wider, because the gate-drain overlap of the V_REF input couples the first stage's output, which follows VDD, into V_REF. A 48/1 pair gave 2.04 mV but raised V_REF's supply ripple past dr3_vref_ripple. The compensation was set again for the larger pair and mirror. In a scratch deck of the buffer in unity feedback the unity-gain frequency is 39.9, 31.4 and 51.9 MHz and the phase margin 74.5, 76.7 and 72.8 degrees at tt, ss_hot and ff_cold, against 38.1, 29.7 and 50.6 MHz and 73.0, 74.6 and 71.9 degrees for the first design, and the gain margin 25.6 to 26.3 dB against 28.3 to 29.8 dB.

The input devices were sized for 0.855 V at their gates, the lock point at 1.71 V. The tail stays saturated at every corner (operating points of the bias block and the pump with both switches off at T = 32, scratch deck /work/runs/pfd5/scratch/tail.py):

| Corner | V_REF (V) | tail V_DS (V) | tail V_DSAT (V) | input gate capacitance (fF) |
|---|---|---|---|---|
| tt | 0.900 | 0.333 | 0.102 | 72.0 |
| ss_hot | 0.855 | 0.311 | 0.126 | 70.3 |
| ff_cold | 0.945 | 0.356 | 0.082 | 74.7 |

The gate is the pump's only connection to V_REF and draws no DC current. Its 70 to 75 fF are small against the 15 pF of the bias block's output capacitor, behind which the filtered divider has megohms of source resistance, so V_REF's DC value does not move. The buffer's first-stage nodes follow VDD, and the gate couples them into V_REF through its own capacitance, mostly through the overlap on the first stage's output, whose share grows with the input device's width. In the bias bench, whose V_REF carries the pump, the worst V_REF ripple from 100 kHz to 5 MHz (ripple_mv_per_v, at 5 MHz) was 0.98 mV/V with no buffer input on V_REF (commit 83b4864), 1.13 to 1.15 mV/V with the 8/1 pair and is 1.30 to 1.34 mV/V at the three corners with the 16/1 pair, against 2 mV/V (dr3_vref_ripple). With a 48/1 pair it was 2.01 to 2.13 mV/V. V_REF's ratio to VDD and its settling after BIAS did not change in the printed digits. These are `signoff sim signoff/pll.toml bias --corner tt,ss_hot,ff_cold` (/work/runs/pfd5/b_bias, a_bias and base_bias).

The buffer's own offset sets the dump node's offset from V_REF. It is 0.09 mV at tt with both switches off, and the output stage's load moves it to -0.84 mV when the output sources the sink's 40 µA (UP on) and to +1.43 mV when it absorbs the source's 40 µA (DN on), against -0.19, -1.83 and +2.21 mV with the first input stage. The chargepump bench holds the dump node within 10 mV of V_REF at every corner (rows dr20_dump_offset_high and dr20_dump_offset_low, figures below).

In lock V_CP sits at V_REF plus the op-amp's offset, while the dump node now sits at V_REF plus the buffer's offset. At every steering edge the common sources of both switch pairs therefore move by the op-amp's offset, which puts a charge in proportion to it into V_CP. Against the buffer on V_CP, the static phase error of every pump sample moved by -1.00 ps per mV of V_CP - V_REF (Results below). During acquisition V_CP moves 40 to 70 mV from V_REF for a few cycles. The dump node now stays at V_REF through those steps, so the buffer no longer follows them and its input capacitance no longer couples its own nodes into the filter input.

The supply current is designed as 40 µA for the pump, 10 µA for the PMOS mirror, 10 µA for the cascode biases, 20 µA for the tail and 80 µA for the output stage, 160 µA at tt, and the trim adds 10 µA for its copy and 10 µA for the reference at T = 32, 180 µA in all (i_vdd_ua below). At T = 47 the pump, the mirror and the reference take 47/32 of their nominal currents, 209 µA at tt.

A 1.25 ns UP pulse, which takes the source current from the dump node, dips it by 18.7 mV at tt (scratch deck at T = 30). The 2 pF carries the dip, and the buffer brings the node back within 1 mV in 14.3 ns and within 0.1 mV in 22.4 ns, after an overshoot of 4.6 mV, against 15.1 ns, 20.4 ns and 4.0 mV with the first input stage.

## Block testbench

The testbench is benches/chargepump.sp (bench `chargepump`). IREF, IBUF and V_REF come from the bias cell with EN high and FAST low, so V_REF has the bias block's real source impedance. UP, UPB, DN and DNB are driven from 50 Ω sources with 100 ps edges, and VCP is held by a DC source through 10 Ω. The currents are read from operating points, with VCP at V_REF, 0.6 V and 1.2 V. The pump's own VDD current is read with both switches off. The dump node is read against V_REF at all nine operating points, which are both off, UP on and DN on, each at the three V_CP values (VDD/2 in place of V_REF with both off). At 0.6 V and 1.2 V, V_CP is about 0.3 V from V_REF, so a dump node that followed V_CP would read about ±300 mV there. The planted fault tests/faults/dump_buffer_on_vcp.patch puts the buffer's input back on VCP, and on a patched copy of commit d050419 the deck gave dump_offset_low_mv = -302, -257 and -347 mV at tt, ss_hot and ff_cold (15.5, 13.9 and 19.4 s of CPU, build/faultcheck).

The deck runs the nine operating points and the transient below at the nominal T = 32 and again at T = 47, where the dump buffer absorbs the most current. The trim bits come from sources through 1 kΩ. The figures at T = 32 keep their names and those at T = 47 carry _t47. The rows of DR20 and DR2 judge the worse code: dump_offset_high_mv is the higher of dump_offset_high_t32_mv and dump_offset_high_t47_mv, dump_offset_low_mv the lower of the two lows, and vref_move_mv the larger of vref_move_t32_mv and vref_move_t47_mv.

The DR2 case is a transient. From 50 ns, UP alone is pulsed 80 times at 40 MHz with 1.25 ns pulses (50 % width), which puts 5 % of I_CP on average into VCP and takes it from the dump node. From 2.1 µs, UP and DN are pulsed together for 250 ps, 20 times. V_REF is read through both trains against its mean over the 20 ns before them. With the buffer's gate on V_REF, this shows how much of the buffer's own movement reaches V_REF while it absorbs the one-sided train.

| Figure | Meaning |
|---|---|
| icp_up_ua, icp_dn_ua | current into (UP) and out of (DN) VCP at V_CP = V_REF |
| mismatch_pct | (UP - DN) / mean of the two, at V_CP = V_REF |
| icp_up_06_ua ... icp_dn_12_ua | the same at V_CP = 0.6 V and 1.2 V |
| i_off_na, i_off_06_na, i_off_12_na | current out of VCP with both switches off, at V_REF, 0.6 V and 1.2 V |
| i_vdd_ua | current from the pump's VDD pin, both off |
| iref_ua, ibuf_ua, v_iref | reference currents from the bias cell and the IREF node voltage |
| dump_offset_mv | dump node minus V_REF, both off, V_CP at VDD/2 |
| dump_offset_high_mv, dump_offset_low_mv | highest and lowest dump node minus V_REF over the nine operating points of both codes |
| dump_offset_high_t32_mv ... dump_offset_low_t47_mv | the same for each code |
| vref_move_mv, vref_move_t32_mv, vref_move_t47_mv | largest change of the V_REF net during both pulse trains, the worse code and each code |
| dump_move_mv | largest change of the dump node during the one-sided train |
| pulse_charge_fc | mean charge into VCP per 1.25 ns UP pulse |
| reset_charge_fc | net charge into VCP per cycle with UP and DN on together for 250 ps |

With the trim and the present dump buffer the runs are `signoff sim signoff/pll.toml chargepump --corner tt,ss_hot,ff_cold --out /work/runs/pfd5/b_chargepump`. Both codes together take about 16 s of CPU a corner.

| Figure | Target | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| icp_up_ua, icp_dn_ua | 4 × IREF | 40.04, 40.20 | 33.73, 33.81 | 48.95, 49.30 |
| icp_up_t47_ua, icp_dn_t47_ua | 4 × IREF × 47/32 | 58.71, 59.21 | 49.48, 49.71 | 71.72, 72.92 |
| mismatch_pct, mismatch_t47_pct | | -0.41, -0.85 | -0.25, -0.47 | -0.72, -1.65 |
| largest compliance error at T = 32, 47 (%) | 5 | 0.16, 0.27 | 0.22, 0.38 | 0.17, 0.39 |
| i_vdd_ua, i_vdd_t47_ua | | 180.4, 208.8 | 170.1, 193.9 | 198.6, 233.7 |
| dump_offset_high_t32_mv, dump_offset_high_t47_mv | 10 | 1.43, 2.44 | 1.18, 2.02 | 1.70, 3.15 |
| dump_offset_low_t32_mv, dump_offset_low_t47_mv | -10 | -0.84, -1.22 | -0.99, -1.37 | -0.75, -1.13 |
| vref_move_t32_mv, vref_move_t47_mv | 1 | 0.039, 0.055 | 0.026, 0.037 | 0.058, 0.080 |
| dump_move_mv, dump_move_t47_mv | | 19.9, 28.9 | 15.8, 23.0 | 25.2, 36.3 |
| pulse_charge_fc, pulse_charge_t47_fc | I_CP × 1.25 ns | 49.3, 72.7 | 41.5, 61.3 | 60.5, 88.9 |
| reset_charge_fc, reset_charge_t47_fc | | -0.53, -0.69 | -0.51, -0.60 | -0.51, -0.74 |

T = 47 is the worse code for every judged row, so the rows read dump_offset_high_mv of 2.44, 2.02 and 3.15 mV, dump_offset_low_mv of -1.22, -1.37 and -1.13 mV and vref_move_mv of 0.055, 0.037 and 0.080 mV. With the first input stage (/work/runs/pfd5/base_chargepump) they read 4.09, 3.77 and 5.02 mV, -2.48, -2.49 and -2.50 mV and 0.029, 0.020 and 0.042 mV, dump_move_mv was 0.1 to 0.4 mV lower and dump_move_t47_mv 0.1 to 0.7 mV lower, and every other figure agrees within 0.1 µA and 0.03 fC. The larger input gate is the only change on V_REF, and vref_move_mv nearly doubled with it. Before the trim, against the parent commit eb6ce42, every figure at T = 32 agreed to the printed digits except i_vdd_ua (160.3, 153.1 and 174.0 µA there) and reset_charge_fc (-0.49, -0.49 and -0.45 fC there). The reset charge is the net of two 10 fC pulses, and its change of up to 0.08 fC was not traced further.

The table below is from the runs before the trim, each made from the project's root on commit d050419, which took about 20 s of wall time and 19 to 21 s of CPU each:

| Condition | Command |
|---|---|
| tt | `signoff sim -j 1 signoff/pll.toml chargepump --corner tt --out build/cp_tt` |
| ss_hot | `signoff sim -j 1 signoff/pll.toml chargepump --corner ss_hot --out build/cp_ss_hot` |
| ff_cold | `signoff sim -j 1 signoff/pll.toml chargepump --corner ff_cold --out build/cp_ff_cold` |
| ss, 1.71 V, -40 °C | `signoff sim -j 1 signoff/pll.toml chargepump --corner ss_hot --at temp=-40 --out build/cp_ss_cold` |
| ff, 1.71 V, 105 °C | `signoff sim -j 1 signoff/pll.toml chargepump --corner ff_cold --at temp=105 --at vdd=1.71 --out build/cp_ff_hot` |

| Figure | Target | tt | ss_hot | ff_cold | ss, -40 °C | ff, 105 °C, 1.71 V |
|---|---|---|---|---|---|---|
| icp_up_ua | 4 × IREF | 40.04 | 33.70 | 48.97 | 29.61 | 45.99 |
| icp_dn_ua | 4 × IREF | 40.20 | 33.79 | 49.33 | 29.91 | 46.07 |
| mismatch_pct | 2 at tt | -0.41 | -0.25 | -0.72 | -1.02 | -0.16 |
| icp_up_06_ua | within 5 % | 40.07 | 33.73 | 49.01 | 29.62 | 46.02 |
| icp_up_12_ua | within 5 % | 39.97 | 33.63 | 48.91 | 29.53 | 45.88 |
| icp_dn_06_ua | within 5 % | 40.17 | 33.77 | 49.24 | 29.88 | 46.04 |
| icp_dn_12_ua | within 5 % | 40.21 | 33.79 | 49.35 | 29.92 | 46.08 |
| largest compliance error (%) | 5 | 0.16 | 0.22 | 0.17 | 0.26 | 0.25 |
| i_off_na | 50 | 0.000002 | 0.0070 | 0.00000003 | 0.00000001 | 0.0070 |
| i_off_06_na, i_off_12_na (larger) | 50 | 0.0006 | 0.0077 | 0.0007 | 0.0007 | 0.0088 |
| i_vdd_ua | about 200 | 160.3 | 153.1 | 174.0 | 113.9 | 215.8 |
| iref_ua | 10 at tt | 10.02 | 8.43 | 12.26 | 7.43 | 11.51 |
| ibuf_ua | 10 | 9.94 | 10.07 | 10.11 | 7.01 | 14.32 |
| v_iref (V) | 0.4 to 1.2 | 0.646 | 0.606 | 0.681 | 0.687 | 0.597 |
| dump_offset_mv | | -0.19 | -0.17 | -0.20 | -0.36 | -0.11 |
| dump_offset_high_mv | 10 | 2.21 | 2.16 | 2.41 | 1.45 | 4.21 |
| dump_offset_low_mv | -10 | -1.83 | -1.83 | -1.85 | -1.57 | -2.73 |
| vref_move_mv | 1 | 0.021 | 0.014 | 0.030 | 0.013 | 0.029 |
| dump_move_mv | | 19.8 | 15.7 | 24.8 | 13.5 | 24.8 |
| pulse_charge_fc | I_CP × 1.25 ns | 49.3 | 41.5 | 60.5 | 36.8 | 56.8 |
| reset_charge_fc | | -0.49 | -0.49 | -0.45 | -0.40 | -0.49 |

dump_offset_high_mv comes from DN on and dump_offset_low_mv from UP on. The operating points alone at tt (build/dumpmc/nominal_tt.sp) give -1.83 mV at the three UP points, +2.21 mV at the three DN points and -0.19 mV at the three with both off, so V_CP does not move the dump node. The currents are those of the pump with the buffer on V_CP to the printed digits, and the charges agree within 0.05 fC (the same bench at tt on the parent commit 83b4864, build/cp_main_tt). vref_move_mv read 0 there, because no device of the pump touched VREF.

Under mismatch the buffer's random offset adds to these figures. With the first input stage, ten samples of the deck's nine operating points at tt (build/dumpmc, seeds 1 to 10 as signoff writes a sample's header, run with ngspice outside signoff) gave dump_offset_high_mv from -2.1 to 10.9 mV, and seed 8 went beyond the 10 mV that the rows hold at the corners, where they run without samples. Ten seeds of the same nine operating points in a scratch deck of the bias block and the pump (/work/runs/pfd5/scratch/tail.py) put the dump node between -11.1 and 11.9 mV from V_REF with the first input stage and between -4.9 and 6.7 mV with the present one, at T = 32 and 47.

The compliance error is the largest of the four 0.6 V and 1.2 V currents against the same side's current at V_REF, worked out from the printed figures. These are systematic figures only. The mismatch of the pump in the loop comes from the pump-and-regulator bench below.

## Pump-and-regulator bench

The bench `pump` (pll/pumpbench.py, a command bench run by signoff with every leaf cell from $SIGNOFF_NETLIST) holds the pump in the lock state at 560 MHz (N = 14) with its real neighbours, and gives the V_CP offset, the UP/DN current mismatch and the static phase error that the pump and the PFD leave in lock.

### Circuit

The bias block, PFD, pump, regulator and loop filter are connected as in spice/pll_core.spice, with the same wire estimates and with UP and DN crossed at the pump. EN, PUMP_EN and the band code are held high or low through 1 kΩ, and CAL, P0, P1 and FAST are low. REF and FB come from two 50 Ω sources with 100 ps edges at 40 MHz, so the PFD puts out the reset-width pulses of lock on UP and DN. The loop is open at the oscillator: the ring runs on V_REG in the band that the controller selects for N = 14 and loads V_REG as in the chip, with the level shifter, the driver and 1 pF of pad behind it, but FB does not come from it.

The divider is replaced by a 22 fF MIM capacitor on CLK. With the whole divider, the operating point failed in three of the first four mismatch samples at tt (V_REF at 0.02 to 0.28 V), with a shunt of 1 TΩ on every node, a .nodeset of V_REF and, in sample 1, a .nodeset of every node at the solution with the stand-in. In the operating point the level shifter holds CLK at its trip point (0.68 V at tt), between the states of every prescaler flop, and neither a rail on CLK nor a uic start is open to the bench without an ideal source or a change in the drawn oscillator cell. The divider cannot reach the pump or the regulator. In the pushing bench, which carries the whole divider, the ring's pushing is 0.0187 %/% at ss_hot and 5 MHz with the divider and with the 21.3 fF stand-in alike (doc/blocks/pushing.md). The level shifter runs from VDD and couples into the ring only through its 53 fF input capacitor, so the CLK net's load does not reach V_REG. The 22 fF is the divider's clock load, measured as the charge that a 560 MHz clock source delivers on its rising edges into the divider (22.5 fF at tt, scratch deck build/pumpbench/opfix/clkload.sp), and the capacitor itself gives 22.4 fF in the same measurement (mim.sp there).

The band and V_REG come from the corner's committed band table through `model.lock_point` (pll/bandtable.py, pll/model.py), the band search at V_MID and the V_REG at which that band makes 560 MHz.

| Corner | Band | V_REG of 560 MHz (V) |
|---|---|---|
| tt | 4 | 1.1719 |
| ss_hot | 2 | 1.1320 |
| ff_cold | 7 | 1.1852 |

### Start

A plain operating point is no guide here, because V_CP floats in it (the integrator's only DC path is through its capacitors). The deck therefore sets V_REG to the lock point and V_CP and both filter capacitors' inner nodes to V_REF with `.ic`, and one ring node low so that the ring starts at once. A first run of 20 ps finds the settled V_REF of that sample, `alterparam` and `reset` move the V_CP condition onto it, and the real run starts from there with the sample's mismatch kept. In the prototype runs (build/pumpbench/proto) the regulator took over the filter's charge within three reference cycles, after which V_REG sits at the lock point plus the V_CP offset, because the filter keeps its charge. The ring therefore runs within the V_CP offset times K_VCO of 560 MHz (552.5 to 568.4 MHz in the samples).

### Pattern and measurement

The run holds 11 reference cycles. REF and FB are in phase for two cycles, FB comes 5 ns late for one cycle and 5 ns early for the next, and then REF and FB are in phase for one cycle of recovery and a window of six cycles. The net charge into V_CP is the integral of the current through a 0 V source between the pump's VCP pin and the V_CP net, taken over each reference cycle from half a period before its REF edge.

- The late cycle takes the sink current times 5 ns away and the early cycle adds the source current times 5 ns, against the mean charge of the window, so the two currents come out at V_CP near V_REF and with the real switch timing. mismatch_pct is |source - sink| over their mean.
- The window's mean net charge Q is what the loop must cancel. Charge into V_CP lowers V_REG, so the loop settles with FB late by Q / I_sink, where the longer UP pulse takes it back through the sink. Charge out of V_CP settles with FB early by |Q| / I_source. spe_mismatch_ps is the size of that error, and spe_mismatch_signed_ps carries its sign as FB minus REF.
- spe_current_ps is the part that the current mismatch gives with the mean reset width, (source - sink) × width / I_CP, and spe_timing_ps is the rest, which comes from unequal UP and DN widths and from the switches' own timing.
- vcp_offset_mv is |V_CP - V_REF| averaged over the window.

The bench refuses a run that V_REF shows to have lost its operating point (V_REF more than 2.5 % from VDD/2 at the start), one in which V_REG did not follow the V_CP offset to within 10 mV (the regulator did not take over the filter's charge), and one in which V_CP - V_REF still moves by more than 1 mV between the halves of the window.

The transient uses trap with a 30 ps step cap and trtol = 1. With the default trtol the charge per cycle scattered by about 0.3 fC from cycle to cycle (build/pumpbench/dev1), more than the net charge itself. With trtol = 1 the spread over the window is 0.10 fC at tt, 0.11 fC at ss_hot and 0.20 fC at ff_cold (net_charge_spread_fc of the corner runs), and 0.07 to 0.22 fC over the samples. A 40 ps cap gave 17536 accepted steps against 18091 at 30 ps (build/pumpbench/exp_40 and exp_30, both on the earlier deck with the divider), because the error control sets the steps. The ring's phase against REF drifts slowly in the open loop, where in the loop it is fixed. A run with a 10 ps step cap and no phase steps (build/pumpbench/proto, fine.sp) shows the charge per cycle moving between 0.20 and 0.24 fC with it.

| Figure | Meaning |
|---|---|
| band, vreg_target_v | band and V_REG of the 560 MHz lock point from the band table |
| vcp_offset_mv, vcp_offset_signed_mv | V_CP - V_REF over the window, size and sign |
| icp_source_ua, icp_sink_ua | pump currents into and out of V_CP from the phase steps |
| mismatch_pct, mismatch_signed_pct | (source - sink) / I_CP, size and sign |
| net_charge_fc, net_charge_spread_fc | mean net charge into V_CP per cycle in the window, and its peak-to-peak spread over the cycles |
| spe_mismatch_ps, spe_mismatch_signed_ps | static phase error that the net charge gives, size and FB minus REF |
| spe_current_ps, spe_timing_ps | the error's part from the current mismatch and the rest |
| reset_up_ps, reset_dn_ps | PFD UP and DN pulse widths at VDD/2 (UP drives the pump's sink) |
| vreg_v, f_ring_mhz | V_REG and ring frequency over the window |
| cpu_s | CPU seconds of the bench, ngspice included |

### Results

The runs below are from the project's root. The corner runs and the ten samples with the dump buffer on V_REF are on commit 09064bd, whose pump and pump bench are those of this note. The runs with the buffer on V_CP are the same commands in a copy of the parent commit 83b4864 (build/base, made with `git archive`), for comparison.

| Run | Command |
|---|---|
| tt | `signoff sim -j 1 signoff/pll.toml pump --corner tt --samples 0 --out build/pump_nominal_tt` |
| ss_hot | `signoff sim -j 1 signoff/pll.toml pump --corner ss_hot --samples 0 --out build/pump_nominal_ss_hot` |
| ff_cold | `signoff sim -j 1 signoff/pll.toml pump --corner ff_cold --samples 0 --out build/pump_nominal_ff_cold` |
| tt, 10 samples | `signoff sim signoff/pll.toml pump --corner tt --out build/pump_tt` |
| buffer on V_CP | the same four in build/base, the samples with `-j 1` |

The rows judge only the samples, so `--samples 0` is what prints a corner without mismatch.

| Figure | Limit | tt | ss_hot | ff_cold | tt samples, worst |
|---|---|---|---|---|---|
| vcp_offset_mv | 60 | 2.98 | 3.78 | 2.83 | 11.60 (sample 6) |
| mismatch_pct | 5 | 0.05 | 0.19 | 0.37 | 2.77 (sample 8) |
| spe_mismatch_ps | 15 | 1.58 | 6.56 | 1.41 | 16.73 (sample 1) |
| spe_mismatch_ps, buffer on V_CP | | 1.57 | 1.29 | 0.60 | 17.09 (sample 4) |
| spe_mismatch_signed_ps | | 1.58 | 6.56 | 1.41 | |
| spe_mismatch_signed_ps, buffer on V_CP | | -1.57 | 1.29 | -0.60 | |
| spe_current_ps |  | 0.14 | -0.61 | -0.75 |  |
| spe_timing_ps |  | 1.44 | 7.17 | 2.16 |  |
| icp_source_ua |  | 40.14 | 33.61 | 49.23 |  |
| icp_sink_ua |  | 40.12 | 33.67 | 49.41 |  |
| net_charge_fc |  | 0.063 | 0.221 | 0.070 |  |
| reset_up_ps |  | 257.1 | 328.5 | 207.9 |  |
| reset_dn_ps |  | 249.0 | 317.4 | 201.2 |  |
| vreg_v |  | 1.2093 | 1.0647 | 1.2190 |  |
| f_ring_mhz |  | 557.8 | 556.8 | 554.9 |  |
| cpu_s |  | 91.9 | 83.2 | 84.4 | 94 to 107 |

The ten samples at tt, signed as printed. The error with the buffer on V_CP is from the comparison run, and every other column is from build/pump_tt:

| Sample | V_CP - V_REF (mV) | source (µA) | sink (µA) | mismatch (%) | error, buffer on V_CP (ps) | error (ps) | current part (ps) | timing part (ps) | UP width (ps) | DN width (ps) | ring (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -1.54 | 40.99 | 41.43 | -1.06 | 15.42 | 16.73 | -2.8 | 19.5 | 263.1 | 263.6 | 558.4 | 101 |
| 2 | -2.62 | 38.57 | 38.97 | -1.04 | -5.88 | -3.17 | -2.6 | -0.6 | 254.0 | 243.6 | 556.9 | 104 |
| 3 | -3.18 | 39.71 | 39.62 | 0.23 | -2.29 | 0.93 | 0.6 | 0.4 | 259.0 | 244.4 | 557.8 | 104 |
| 4 | -3.42 | 39.76 | 40.16 | -1.01 | -17.09 | -13.87 | -2.6 | -11.3 | 264.6 | 237.3 | 558.0 | 100 |
| 5 | -2.16 | 39.86 | 40.27 | -1.02 | 1.59 | 3.39 | -2.6 | 6.0 | 255.9 | 248.9 | 557.1 | 102 |
| 6 | 11.60 | 40.62 | 40.16 | 1.13 | 14.88 | 3.09 | 3.0 | 0.1 | 268.6 | 254.9 | 573.7 | 107 |
| 7 | -10.05 | 40.37 | 40.37 | 0.00 | -0.07 | 9.93 | 0.0 | 9.9 | 251.6 | 240.4 | 550.8 | 99 |
| 8 | -2.38 | 40.36 | 39.25 | 2.77 | 4.73 | 6.89 | 7.0 | -0.1 | 256.6 | 242.9 | 556.5 | 102 |
| 9 | -3.19 | 39.98 | 40.05 | -0.18 | 12.75 | 15.79 | -0.5 | 16.3 | 258.6 | 255.8 | 558.2 | 97 |
| 10 | 4.54 | 39.59 | 39.10 | 1.24 | -9.21 | -13.84 | 3.2 | -17.1 | 264.4 | 254.0 | 567.0 | 94 |

vcp_offset_pump and pump_mismatch are met in every sample (11.60 mV in sample 6 and 2.77 % in sample 8, against 11.60 mV and 2.81 % with the buffer on V_CP). spe_mismatch is missed in samples 1 and 9 (16.73 and 15.79 ps against 15 ps). With the buffer on V_CP the comparison run missed in samples 4 and 1 (17.09 and 15.42 ps), and the clean-clone CI run of 42cf019 in samples 4, 1 and 6 (16.91, 15.33 and 15.15 ps). The spread (sigma) of the signed error is 10.7 ps against 10.8 ps.

The change in each sample's error follows its V_CP offset. A line through the ten samples gives -1.00 ps per mV of V_CP - V_REF and -0.14 ps at zero offset, and no sample lies more than 0.3 ps from it. With the dump node at V_REF, the common sources of the switch pairs step by the op-amp's offset at every steering edge, and the charge that this puts into V_CP comes to about 40 aC per mV, 1 ps per mV at 40 µA. Samples 6 and 7, with the largest offsets (+11.6 and -10.1 mV), moved from 14.9 to 3.1 ps and from -0.1 to 9.9 ps. The buffer's own random offset does not enter the change, because it moves the dump node in both designs alike. The corners without mismatch moved the same way: +3.2 ps at tt and +2.0 ps at ff_cold, with V_CP 2.8 to 3.0 mV below V_REF, and +5.3 ps at ss_hot, with V_CP 3.8 mV below V_REF and I_CP at 33.7 µA, where ss_hot's figure rose from 1.29 to 6.56 ps.

The clean-clone CI run of d293831 also carries the band choice of DR19, which moves the pump bench's lock point at tt from band 4 at 1.212 V to band 3 at 1.130 V, the band pll_ctrl keeps at N = 14 over most FB phases. There spe_mismatch is missed in samples 1 and 9 (16.55 and 15.65 ps), vcp_offset_pump reads 11.79 mV at worst (sample 6) and pump_mismatch 2.66 % (sample 8).

The timing part still dominates the spread. Its largest single term is the PFD's width difference, which reaches 27.3 ps in sample 4 (UP wider, so the sink runs longer). Without mismatch the PFD's UP is 6.7 to 11.2 ps wider than DN at the three corners, and the switch sizing above cancels it together with the pump's own part.

The draws of a sample are made over the whole netlist in order, so a change in any cell can give a sample new values. The input of the dump buffer moved to another net and no device was added, so every sample kept its draws, and the V_CP offsets of the two runs agree to 0.001 mV.

The enable of DR22 added eleven devices to the op-amp, and the guard rings of DR21 re-extracted the oscillator, so in the clean-clone CI run of 47bcc06 every sample is a new draw and the samples cannot be compared one by one with the run of d293831. There spe_mismatch is missed in samples 6 and 10 (17.63 and 15.12 ps, against 16.55 and 15.65 ps in samples 1 and 9 before), with timing parts of 14.39 and -18.02 ps. Reruns of those two samples with the threshold shifts of some devices set to zero put 10.1 and -15.0 ps of the error on the dump buffer's input stage (XMN17, XMN18, XMP12 and XMP13) and only 1.2 and 3.4 ps on the PFD (doc/attempts/spe_mismatch.md, attempt 4). vcp_offset_pump is at most 7.23 mV (sample 3) and pump_mismatch at most 2.69 % (sample 8), both met. The lock point at tt stays band 3, now at 1.131 V.

The trim added seventeen kit devices to the pump, so every sample is again a new draw. At the nominal T = 32 (`signoff sim signoff/pll.toml pump --corner tt --samples 10 -j 2 --out /work/runs/pump/pump_tt_samples`, 41 to 46 s of CPU a sample) vcp_offset_pump is at most 10.09 mV (sample 7) and pump_mismatch at most 2.53 % (sample 2), both met, against 7.23 mV and 2.69 % in the clean-clone CI run of 47bcc06. spe_mismatch is missed in samples 2, 9 and 4 (19.31, 18.15 and 16.53 ps), against two samples (17.63 and 15.12 ps) there. The timing parts of those three samples are -12.93, 13.89 and -15.43 ps, and sample 4's UP pulse is 27.0 ps wider than its DN pulse, so the PFD's width difference under mismatch still leads. Sample 2 adds the largest current part, -6.38 ps from -2.53 % of mismatch. The spread (sigma) of the signed error over the ten samples is 13.5 ps. The trim's own mismatch acts on the source and the sink alike and leaves their match alone, but it widens the spread of I_CP itself. The mean of source and sink runs from 37.6 to 42.0 µA over the samples (a sigma of 2.9 %), against 38.8 to 41.2 µA before. In scratch operating points of the bias and pump over 20 mismatch seeds (/work/runs/pump/scratch/mc2), the sigma of I_CP / IREF at T = 32 rose from 1.71 % to 2.48 %, and to 2.22 % with the IREF diode and its copy at 32/4.

The pump bench now runs at the trim of the lock point (T = 30 at tt, 31 at ss_hot and 32 at ff_cold). There, with the PFD's flops in pfd_dff and the present dump buffer, spe_mismatch is at most 12.36 ps over the ten samples (sample 7), pump_mismatch at most 2.51 % (sample 2) and vcp_offset_pump at most 10.09 mV (sample 7), against 19.54 ps, 2.50 % and 10.09 mV for the tspc_dff flops and the first input stage (`signoff sim signoff/pll.toml pump --corner tt --samples 10`, /work/runs/pfd5/b_tt_samples and base_tt_samples). The same changes kept every sample's draws, so the samples compare one by one. Attempt 5 of doc/attempts/spe_mismatch.md gives them with the part that the PFD and the buffer's input stage set. Without mismatch the error is 2.67, 2.75 and 3.74 ps at tt, ss_hot and ff_cold, against 1.23, 5.87 and 0.49 ps before (/work/runs/pfd5/b_pump_corners, base_pump_tt and base_pump_corners), and the PFD's reset pulses are 248.7/241.4, 322.6/312.9 and 197.5/191.2 ps (UP/DN).

### In the loop

The transistor loop was run once at tt with the dump buffer on V_REF (`signoff sim -j 1 signoff/pll.toml loop --corner tt --out build/loop_tt` on commit 09064bd, extracted vco, 2889 s of CPU at a load of about 5). The other figures are from the clean-clone CI run of 42cf019 with the buffer on V_CP (doc/blocks/loop.md). The loop was not run at ss_hot or ff_cold with this change.

| Figure (tt, N = 18) | buffer on V_CP | buffer on V_REF |
|---|---|---|
| static phase error, signed (ps) | -10.16 | -7.81 |
| error peak to peak, window in lock (ps) | 3.4 | 4.6 |
| V_CP - V_REF (mV) | 2.88 | 2.88 |
| reference spur (dBc) | -61.8 | -58.8 |
| largest V_CP - V_REF in the window in lock (mV) | 6.2 | 8.2 |
| largest V_CP - V_REF after the 200 ps step (mV) | 36.2 | 41.1 |
| model_agreement, 200 ps step (%) | 4.08 | 4.78 |
| model_agreement_acquisition (%) | 14.33 | 14.19 |
| power (mW) | 7.05 | 7.05 |
| settling and window after the step (cycles) | 151, 77 | 151, 77 |

The static phase error moved by +2.35 ps. The pump samples' -1.00 ps per mV gives +2.9 ps for the loop's 2.88 mV of V_CP offset if V_CP sits below V_REF, as it does in the pump bench at tt (-2.98 mV). The loop prints the offset's size only. The spikes on V_CP in lock grew by 2 mV and the spur rose by 3 dB, still 23.8 dB inside the -35 dBc limit. The buffer's input gate (about 38 fF) no longer loads V_CP, and the switches' common sources now step between V_REF and the spiking V_CP, and either can raise the spikes. The two were not separated by a run.

## Design failures

Earlier designs, from runs that are not kept:

| Failure | Cause | Fix |
|---|---|---|
| I_CP 37.0 µA where 4 × IREF was 40.7 µA (tt) | plain IREF diode at 0.67 V of V_DS against sinks at 0.14 V | cascode in the reference branch at the sinks' density |
| sinks at 0.14 V and sources at 0.41 V of drain voltage | first weak diodes for the cascode gates | NMOS diode 0.7/2, PMOS diode 2/1 |
| mismatch 2.7 % at ff, 1.89 V, 105 °C | lvt PMOS mirror left its input cascode 0.11 V of V_SD, and DIBL set the source units 66 mV apart | standard-threshold main PMOS devices |
| a 40 µA step moved the dump node 48 mV, still 15 mV off 30 ns later (tt) | 10 µA tail slewing 1.25 pF of Miller capacitance and a 48 µm output gate | 20 µA tail, 0.5 pF with 5 kΩ, output at L = 0.5 µm, 2 pF on the dump node |
| transient stopped at 100 ns with a time step too small | ngspice's default maximum step against the 25 ns pulse train | maximum step of 200 ps |
| the dump branch followed V_CP, not V_REF as the specification asks, so dr2_vref_move read 0 mV by construction and the dump node took V_CP's 40 to 70 mV steps in acquisition (build/cp_main_tt, parent commit 83b4864) | the buffer's input was VCP, and the VREF port reached only a wire estimate | the buffer's input on VREF, dump node -1.85 to +2.41 mV from V_REF at the three corners (build/cp_CORNER) |
| dr3_vref_ripple 2.01 to 2.13 mV/V against 2 mV/V with a 48/1 buffer input pair (/work/runs/pfd5/a_bias) | the input's gate-drain overlap couples the first stage's output, which follows VDD, into V_REF | input pair 16/1, 1.30 to 1.34 mV/V (/work/runs/pfd5/b_bias) |

The pump-and-regulator bench:

| Failure | Run | Cause | Fix |
|---|---|---|---|
| V_REG settled at 1.69 V with the pass gate at 0 V, ring at 1088 MHz (tt) | prototype decks, build/pumpbench/proto | a plain `op` before the run returned V_REF = 0.334 V, so the filter started charged 0.27 V wrong and the integrator saturated | V_REF taken from a 20 ps transient with the `.ic` in place |
| V_REG at 0.33 V, V_REF 0.017 V (tt, sample 2) | build/pumpbench/tt_samples_1 | the operating point failed with the whole divider in the deck, and ngspice's transient fallback left the bias filter uncharged | divider replaced by its clock load; the bench now refuses a run whose V_REF starts off VDD/2 |
| net charge scattered 0.05 to 0.77 fC from cycle to cycle (tt) | prototype decks | the default trtol at a 30 ps cap | trtol = 1 |
| pump_mismatch 6.14 % (tt, sample 1, earlier op-amp and regulator), 5.05 % (tt, sample 8) | build/pumpbench/tt_samples_2, tt_samples_5 | the source passes two mirror stages and the sink one, with units near 0.12 to 0.15 V of overdrive | units at four times the gate area and the same W/L, 2.77 % worst (build/pumpfix/final_samples_2) |
| spe_mismatch up to 26.2 ps (tt, seven of ten samples) | build/pumpbench/tt_samples_5 | unequal UP and DN widths from the PFD, unequal switch timing in the pump, and a dump node at V_REF while V_CP sat at the op-amp's offset | dump buffer on V_CP, NMOS switch 3.6/0.25, 16.9 ps worst, two samples of ten above 15 ps (build/pumpfix/final_samples_2), then the PFD's flops in pfd_dff and a dump buffer of lower offset, 12.36 ps worst at T = 30 (/work/runs/pfd5/b_tt_samples) |
| timing part -15.6 ps without mismatch (tt) | build/pumpfix/tree/build/pumpfix/a1_tt | NMOS switch at the PMOS switch's 6/0.35, whose channel charge and load on the PFD's UP outweigh the PMOS pair | NMOS switch 3.6/0.25, -1.9 ps |
| timing part -20.9 ps (NMOS switch 6/0.35) and -6.8 ps (3/0.25) without mismatch (tt) | build/pumpfix/tree/build/pumpfix/a2a_tt, build/pumpfix/tree2/build/pumpfix/a2b_tt | PFD output drivers at twice the width, whose faster edges moved the balance of injected charge towards the sink | drivers kept at their size |

## Open points

I_CP follows IREF, which the bias block sets as (VDD - V_SG)/R_SET. It therefore spans 29.6 to 49.3 µA at T = 32 between the corners and crossings of the block testbench runs (build/cp_*) while the ratio to IREF stays within 4.0 ± 0.03. The loop must read I_CP per corner rather than take 40 µA.

The trim's DN steps exceed 1/32 of the T = 32 current at high codes at every corner (3.24 % at ff_cold), and UP - DN grows to -1.65 % at T = 47 at ff_cold, both from the sink mirror near V_DSAT under a cascode bias that does not follow the reference. A cascode bias that scales with the trimmed reference would hold the mirror's drains at a fixed distance from V_DSAT, but it changes the match at T = 32 and needs its own start-up, and it has not been tried. The crossings were not run with the trim.

spe_mismatch is met in all ten samples at tt since attempt 5 of doc/attempts/spe_mismatch.md (at most 12.36 ps, sample 7, at T = 30), with the PFD's flops in pfd_dff and the present dump buffer. The two worst samples (12.36 and -11.36 ps) are set by the op-amp's offset, about 1 ps per mV of V_CP - V_REF, because the dump node holds V_REF while V_CP sits at the op-amp's offset. A lower op-amp offset is the next step if the margin must grow.

The ring runs up to 2.4 % off 560 MHz (573.7 MHz in sample 6 of build/pump_tt) in the samples with the largest V_CP offsets, because V_REG moves with V_CP from the lock point. Its effect on the figures has not been checked, and a start that charges the filter for the sample's own offset would need a second run.

The supply current reached 216 µA at ff, 105 °C, 1.71 V, where IBUF is 14.3 µA (build/cp_ff_hot, before the trim, which adds about 20 µA at T = 32). With the trim it is 170 to 199 µA at the three locked corners at T = 32 and 194 to 234 µA at T = 47.

The dump node's offset from V_REF is held to 10 mV at the corners only. With the present input stage ten mismatch seeds of the chargepump deck's operating points stayed within -4.9 and 6.7 mV (scratch deck), against 11.9 mV at worst with the first one. The input pair cannot grow much further, because its gate-drain overlap couples VDD into V_REF (dr3_vref_ripple reads 1.34 mV/V at worst against 2 mV/V), and a larger load mirror costs phase margin.
