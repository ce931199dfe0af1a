# Duty-cycle monitor

The duty monitor (spice/duty.spice) measures the duty cycle of CLK_OUT at the pad. A two-section RC averager turns the pad clock into its mean voltage, duty × VDD, and a clocked comparator compares that voltage with a tap of a 128-unit resistor string across VDD. pll_ctrl runs a 7-bit successive approximation over the tap code, once with the comparator's inputs in one order and once swapped, and reports the sum of the two codes with a fixed correction. Because the string spans the same VDD that the pad driver swings, the reading does not depend on the supply.

Every figure in this note is from the schematic with junction areas and estimated wire loads. The block is not drawn. The duty bench (pll/duty.py) makes them, from the project's root:

| Condition | Command |
|---|---|
| tt, ss_hot, ff_cold | `signoff sim signoff/pll.toml duty --corner CORNER --out build/duty_CORNER` |
| 10 mismatch samples at tt | `signoff sim signoff/pll.toml duty --corner tt --samples 10 --out build/duty_mc` |

## Design

| Part | Devices | Reason |
|---|---|---|
| averager | 65 kΩ and 300 fF, then 20 kΩ and 1 pF (res_high_po, cap_mim_m3_1) | two poles near 20 ns leave at most 0.04 % of VDD of ripple at 560 MHz, and the slow pole near 100 ns settles a new duty within a few reference cycles |
| string | 128 units of 625 Ω (res_high_po_2p85, l = 4.25 µm), 80 kΩ in all | 22 to 25 µA from VDD; tap c is c/128 of the string, code 0 the string's foot |
| enable switches | a 24 µm PMOS at the top and a 6 µm NMOS at the foot, about 150 Ω each | equal, so code 64 stays at VDD/2, and the string's ends sit within 4 mV of the rails |
| tap tree | 127 transmission-gate selectors in seven levels, lvt, 1/0.15 µm NMOS and 2/0.35 µm PMOS | a standard-threshold gate at mid-rail at ss was so weak that a bit took over 300 ns to settle |
| tap capacitor | 500 fF | holds the tap against the comparator's kick |
| swap | two selectors between the averager, the tap and the comparator's inputs | SWAP exchanges the inputs, so the comparator's offset enters the two codes with opposite signs |
| comparator | StrongARM stage, lvt input pair of 2/0.15 µm, 4 µm tail, each side buffered by a minimum inverter into a NOR set-reset latch | evaluates while REF is low and decides within 2 ns at ss_hot with both inputs at 40 % of 1.71 V |
| enable | EN low opens both string switches, holds the comparator in precharge and forces the latch's output low | the block draws 1.2 nA at tt and 0.67 nA at ff_cold in pll_core's power-down (powerdown bench, build/pd_tt and build/pd_ff) |

The comparator's output OUT is high when its positive input is above its negative one. With SWAP low the positive input is the averager, so pll_ctrl keeps a bit when OUT is high; with SWAP high it keeps a bit when OUT is low. The SAR with SWAP low ends on floor(128 × V_avg / VDD + offset) and the one with SWAP high on floor(128 × V_avg / VDD - offset), in LSB. Their sum cancels the offset, and one more 1/256 step centres the two floors, so that sum lies within half a step (0.39 percentage points) of the averager's mean for any offset that keeps both codes inside 0 to 127. The averager's mean lies 0.41 to 0.57 points below the pad's crossing duty (see Performance), so pll_ctrl adds one further step (DUTY_EDGE) and writes the sum plus two, held at 255, to DUTY, the reading in 1/256 of the period.

The only part on the pad is the averager's first resistor. It loads CLK_OUT with 1.2 fF of its body and 8 fF of estimated route, about 9 fF of the pad's 1 pF budget. The bench puts 1 pF on the pad in addition, and the pad's edges with that load are 118 / 83 ps (rise / fall) at tt and 139 / 110 ps at ss_hot, under 150 ps.

The block is not drawn. Its area is estimated at about 8000 µm²: the string's 128 units of 2.85 by 4.25 µm with their heads and spacing take about 2500 µm², the three MIM capacitors (2.3 pF) about 1100 µm² with their spacing, the 127 selectors of four lvt devices in shared wells about 1500 µm², and the averager's resistors, the comparator, the inverters and the switches about 400 µm², or 5500 µm² of devices, with half as much again for the routing of 14 select lines through the tree.

## Performance

Sources of 40, 44, 50, 56 and 60 % duty at 720 MHz drive the pad driver into 1 pF. The bench measures the pad's duty at its VDD/2 crossings over the last 20 cycles of a 694 ns run, in which the averager has settled (the bench refuses a run in which the averager's mean differs from the pad's mean by more than 0.02 % of VDD), and then finds the code that the SAR ends on at each SWAP level from decisions of the whole block on the running pad, started from the averager's settled state.

| Figure (schematic, duty bench) | Row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| reading error at 40 / 50 / 60 % (points) | at most 1.0 | -0.180 / -0.025 / +0.122 | -0.269 / -0.103 / +0.034 | -0.138 / +0.023 / +0.169 |
| reading error at 44 / 56 % (points) | | -0.260 / +0.216 | -0.366 / +0.127 | -0.232 / +0.273 |
| pad's duty from the 50 % source (%) | | 50.806 | 50.884 | 50.758 |
| averager's mean below the pad's crossing duty (points) | | 0.45 | 0.41 | 0.44 |
| codes with SWAP low / high at 50 % | | 64 / 64 | 64 / 64 | 64 / 64 |
| flags at 44 / 50 / 56 %, range 58 to 70 | 1 / 0 / 1 | 1 / 0 / 1 | 1 / 0 / 1 | 1 / 0 / 1 |
| supply current, enabled (µA) | at most 100 | 27.4 | 20.7 | 33.2 |
| ripple at 560 MHz (% of VDD) | at most 0.1 | 0.023 | 0.014 | 0.041 |
| DAC settling to a quarter step after a half-scale step (ns) | at most 337.5 | 167.9 | 249.6 | 115.6 |
| CPU of the bench (s) | | 151.8 | 139.0 | 161.6 |

The runs are build/duty_mc (tt with its samples), build/duty_ss_hot and build/duty_ff_cold on commit e976c46, with about ten jobs at once on the machine. The clean-clone CI run of bf1b16b gave the same figures, the DAC's settling read from the raw file as 168.0, 249.7 and 115.7 ns, in 151, 140 and 164 s of CPU at the corners and 38 to 64 s a sample. Over 10 mismatch samples at tt the worst error is 0.297 points (sample 7), and the worst of each sample lies between 0.132 and 0.297 points. The comparator's offset moves the two codes apart by up to 5 steps (sample 7, codes 67 and 62 at 50 %), and the swap cancels it. The same samples at ss_hot and ff_cold (`--corner ss_hot` and `--corner ff_cold`, which run them there too) give at most 0.353 and 0.314 points. A sample run holds the error duties alone.

The error is made of two parts. The averager measures the pad's mean voltage, which equals the duty at the VDD/2 crossings only for edges that are straight lines. The driver's rising edge is slower and ends in a longer tail than its falling one, so the mean lies 0.41 to 0.45 points below the crossing duty at the three corners and at every duty, and DUTY_EDGE takes back 0.39 of it. The rest is the quantization, at most half a step of 1/128. The correction holds for the driver into 1 pF. A lighter pad has shorter tails, and the reading then comes out high by up to the 0.39 points of the correction. The kit's res_high_po model has no voltage coefficient (its voltage terms are commented out), so a nonlinearity of the averager's resistors, which would move the mean, is not simulated.

## Crossings

`signoff sim benches/crossings.toml duty --corner ss_cold` and `--corner ff_hot` (build/duty_ss_cold2 and build/duty_ff_hot2, outside CI) ran the bench with its mismatch samples at the two transistor crossings.

| Figure (schematic, duty bench) | ss, 1.71 V, -40 °C | ff, 1.71 V, 105 °C |
|---|---|---|
| reading error at 40 / 50 / 60 % (points) | -0.069 / +0.097 / +0.242 | +0.051 / +0.201 / +0.353 |
| worst of ten mismatch samples (points) | 0.613 | 0.537 |
| averager's mean below the pad's crossing duty (points) | 0.57 | 0.35 |
| DAC settling (ns) | 302.5 | 136.3 |
| pad rise / fall (ps) | 150.1 / 85.4 | 115.9 / 91.1 |
| supply current (µA) | 23.8 | 29.2 |

The pad's rise time at ss and -40 °C misses the 150 ps of the row duty_pad_rise by 0.1 ps (pending crossings_duty). Before DUTY_EDGE and the decision check on the latch, one ss and -40 °C sample read -1.003 points, and a comparator decision slower than 5 ns there was read as the latch's old state.

## Timing

The comparator evaluates while REF is low and holds its decision in the latch until the next evaluation. A half-scale step of the tap settles to a quarter step in 250 ns at ss_hot and 303 ns at ss and -40 °C, so the decision that pll_ctrl takes for a bit comes from the evaluation that begins 13.5 REF cycles after its trial code (DUTY_SETTLE = 14). OUT passes two synchroniser flops in pll_ctrl, so a bit takes DUTY_SETTLE + 2 = 16 cycles, a conversion of both SWAP levels 2 × 7 × 16 = 224 cycles (5.6 µs), and the first reading comes 16 + 224 = 240 cycles (6.0 µs) after DUTY_EN is set (doc/blocks/digital.md).

## Bench

Each decision is a 5 ns transient of the whole block with the pad driver running, REF falling at 1 ns, and the averager started through .ic from its state at the end of the settling run, so that a corner costs minutes and not the 700 ns of the averager's settling for every decision. ngspice runs in pipe mode on one deck for each duty, so each decision costs a transient and not a model load. The search walks from the code the averager's mean predicts, and halves the remaining range after 8 codes without a change. A decision counts only when one side of the StrongARM stage has fallen and the other has not, read at the inverters behind them, and OUT agrees with it. The latch holds the last decision until the stage decides, so OUT alone would read a slow decision as the previous one. A decision not made at 5 ns runs again to 13 ns, just before REF rises and pll_ctrl samples it, and one not made by then stops the bench. The supply current is the mean over a whole REF cycle with the comparator clocked, and the settling time is a 500 ns run of the block alone with the pad at VDD/2.

The loop, pushing and blocks benches carry pll_core with the monitor disabled, and there the monitor stands as its averager alone (spice.transient_core), because the block's 573 transistors would be evaluated at every time step of those runs. The averager is the only part on the pad, and the rest draws nanoamperes with EN low, so only the REF input's gate load (a few fF on an ideal source) is left out.
