# humming-rail

humming-rail is a 560 to 720 MHz clock PLL for the forwarded clock of a die-to-die link on SKY130. It
multiplies a 40 MHz reference by N = 14 to 18 and drives a 1 pF pad, from the shared 1.8 V rail (1.71
to 1.89 V) between -40 and 105 °C. Its ring oscillator runs on a regulated supply V_REG, and the one
op-amp that regulates V_REG is also the loop filter's integrator, so the charge pump output V_CP sits at
V_REF at every corner and frequency. The technique follows "A 990-µW 1.6-GHz PLL Based on a Novel
Supply-Regulated Active-Loop-Filter VCO" (Choi et al., IEEE TCAS-II, 2013), section II.

```
          +-------+ UP,DN  +------+ I_CP
 REF ---->|  PFD  |------->| pump |------+---------------- V_CP
          +-------+ swapped+------+      |                   |
              ^ FB            ^ dump     |            R1-C1 || R2-C2
          +-------+           | V_REF  +-+--------+          |
          |divider|       +------+---->|- op-amp  |          |
          +-------+       | bias |     |+ (V_CP)  |          |
              ^           +------+     +----+-----+          |
              |                             | gate, R_C-C_C to VDD
              |                        [pass PMOS from VDD]  |
              |                             +---------------- V_REG
          +-----------------------------+   |
          | vco: level   <-- 3-stage    |<--+
          |      shifter     ring       |
          |                  BAND[2:0]  |
          +----+------------------------+
               +--> driver --> CLK_OUT (pad, 1 pF)
                                  |
                     +------------+------------+
                     | duty: RC averager, DAC, |---> DUTY_OUT to pll_ctrl
                     | comparator clocked by   |<--- D6..D0, SWAP, DUTY_EN
                     | REF, input swap         |
                     +-------------------------+
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, with junction areas and
estimated wire loads on every net. The oscillator cell (the ring with its band switches and the level
shifter) is drawn in Magic by layout/vco.tcl, and every bench simulates its extracted netlist. The whole
loop closes on transistors, with the extracted oscillator, and locks at tt, ss_hot and ff_cold. pll_ctrl,
the controller in rtl/, brings the loop up, searches the band and watches lock, and it is verified in
Icarus against the sampled loop model of pll/model.py, whose parameters come from the block benches at
each corner. pll_ctrl also holds the frequency monitor and the duty monitor's conversion, and it goes
through the stock OpenROAD flow on sky130hd by flow/run.sh. The duty monitor (spice/duty.spice) measures
the duty cycle at the pad with an RC averager, a resistor-string DAC across VDD and a clocked comparator
with an input swap, and pll_ctrl's SAR reads it in 1/256 of the period. doc/datasheet.md is the reference manual for a user who integrates the IP, with
the source and run of every figure, and signoff/pending lists every row that is not met.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | spice/bias.spice | beta multiplier with start-up (IBUF), IREF = (VDD - V_SG)/R_SET, V_REF = VDD/2 behind a two-section filter with the FAST bypass |
| tspc_dff | spice/tspc_dff.spice | true single-phase-clock flop with reset, used by the divider |
| pfd_dff | spice/pfd_dff.spice | the PFD's own TSPC flop, with a wider output stack for matching between UP and DN |
| pfd | spice/pfd.spice | tristate PFD of two TSPC flops, reset through a delay, EN holds both in reset |
| divider | spice/divider.spice | 4/5 prescaler with program and swallow counters, N = 4P + S from 14 to 18 |
| pump | spice/pump.spice | cascoded current-steering pump of 40 µA × T / 32, whose five-bit trim (T from 16 to 47) scales the reference current, dump node on its own unity-gain buffer, which follows V_REF |
| opamp | spice/opamp.spice | self-biased folded-cascode OTA with lvt folding sinks, into a complementary self-biased stage |
| regulator | spice/regulator.spice | the op-amp, the pass PMOS, R_C and C_C to VDD, the CAL preset network (V_MID, V_LOW, V_HIGH) |
| loop_filter | spice/loop_filter.spice | R1 2 kΩ, C1 4 pF, R2 2 kΩ, C2 200 pF between V_CP and V_REG |
| vco | spice/vco.spice, layout/vco.tcl | the drawn cell: three inverters on V_REG with 3-bit binary MIM bands and band gates buffered on V_REG, inside a substrate ring on VSS and an N-well ring on VDD, and the level shifter (MIM coupling into a self-biased inverter on VDD, parked by EN) in its own substrate and VDD tap rings |
| driver | spice/driver.spice | tapered inverter chain into the 1 pF pad |
| duty | spice/duty.spice | duty-cycle monitor on the pad: two-section RC averager, 128-unit resistor string across VDD with an lvt transmission-gate tree, StrongARM comparator clocked by REF behind an input swap; EN low cuts every current |
| pll_core | spice/pll_core.spice | the analog top that holds every block above |
| pll_ctrl | rtl/pll_ctrl.sv, flow/ | sequencer, band search with REACH, lock and loss-of-lock detector, frequency monitor and registers, clocked by REF; flow/run.sh takes it through OpenROAD |
| model | pll/model.py | sampled z-domain loop model, with the band tables of tests/cases/ for the logic bench |

doc/blocks/ describes each block with its figures and the run that made them, doc/failures.md keeps the
design failures with their causes and fixes, doc/design_review.rst the review cases, the planted faults and
their tests, and doc/crossings.md the crossing runs.
A few figures in doc/blocks come from throwaway decks that are not kept in the project, and those say
so (a scratch deck or run).

## Calibration

pll_ctrl calibrates the loop at every start, after every accepted DIV write and after a failed lock
attempt, with the pump off and V_REG held at V_MID by the regulator's preset. It counts FB over a
64-cycle window of REF in each band that its binary search tries, keeps the band whose count lies nearest
64, and then, in its TRIM state, sets the pump current from that band and its count:
I_CP = 40 µA × T / 32 with T = round(8 W / c), held to 16 to 47, where c is the kept band's count and W
is K_VCO / f at V_MID of band 3 over that of the kept band, in eighths of a step (284, 270, 260, 256, 254,
253, 253, 252 for bands 0 to 7). The bandwidth follows I_CP × K_VCO / N, and K_VCO / f at the lock point
is the band's own K_VCO / f at V_MID times c / 64, so T holds the bandwidth over N where a fixed current
let it move by up to 9.6 %. The trim pins move only in TRIM, while the pump is off, 225 ns before PUMP_EN
rises. The ICP register (address 10) reads the T in use and holds a manual T with its enable, which the
next TRIM applies; a manual T outside 16 to 47 is refused and sets ERR. A REACH start takes T from the end
band's count at V_MID, and a MANUAL start the band's weight at 64 counts. The pump's trim scales the
reference current of the mirror that feeds both its source and its sink, in steps of 1/32 of the nominal
current (doc/blocks/pump.md), and the blocks bench measures I_CP at every T, which the model takes at the
T that the controller sets (doc/blocks/model.md).

| Bandwidth over N (MHz), model, blocks bench of the CI run of 746e990 | tt | ss_hot | ff_cold |
|---|---|---|---|
| with the trim, N = 14 to 18 | 1.483 to 1.527 | 1.432 to 1.498 | 1.506 to 1.558 |
| N = 18 against N = 14 with the trim (%) | -0.52 to +0.62 | +1.24 to +3.99 | -2.34 to +0.25 |
| with a fixed T = 32, N = 14 to 18 | 1.407 to 1.590 | 1.318 to 1.484 | 1.480 to 1.588 |
| N = 18 against N = 14 with a fixed T = 32 (%) | -8.65 to +3.27 | -9.63 | -4.77 |

The trim that the search sets over most FB phases is 30, 32, 34, 31 and 33 at N = 14 to 18 at tt, 31, 33,
35, 33 and 35 at ss_hot and 32, 31, 33, 31 and 33 at ff_cold (the same run; the logic bench locks with T
from 30 to 37 over the seven committed band tables). At the four crossings the blocks bench gives a DR1
spread of -0.17 to +0.56 % (ss, -40 °C), -0.87 to +1.79 % (ff, 105 °C, 1.71 V), -0.99 to +1.60 % (ss,
105 °C, low passives) and +0.24 % (ff, -40 °C, high passives), against -5.66 to +11.79, -0.87, -9.10 to +1.58
and +3.42 % with a fixed T = 32 (`signoff sim benches/crossings.toml blocks`, commit 549d456, model). With
every band shifted by a common factor from 0.85 to 1.20, `make dr1-shifts` finds the spread within ±5 % at
every shift with the trim and outside it at 19 of 36, 18 of 23 and 7 of 17 shifts without
(doc/blocks/model.md).

## Results

Every figure below comes from the clean-clone run of .ci/run on commit 746e990 (`signoff run
signoff/pll.toml`, its spec/values.csv and each bench's log); doc/datasheet.md gives the same figures with
their minimum and maximum corners. The oscillator cell is its extracted netlist (capacitance only, with
parallel fingers merged by `make layout`) in every bench, and every other block is its schematic with
junction areas and estimated wire loads. Note that signoff's table labels every row of this kind models
configuration "on the schematic"; the notes of the same run list the blocks simulated from their SPICE
netlists, and vco is not among them. Figures marked model are from the sampled loop model with the block
figures of the same corner and run; the random jitter is an estimate from .noise, the ring's impulse
sensitivity on each of its three nodes and the edge noise of the PFD, divider, level shifter and driver,
not from a noisy transient. The corners are tt (1.80 V, 25 °C), ss_hot (ss, 1.71 V, 105 °C, resistors and
capacitors high) and ff_cold (ff, 1.89 V, -40 °C, low). The transistor loop runs at N = 18 (720 MHz) from
the preset band at V_MID with a 2 ns phase error, for the model's settling time at that corner plus 40
reference cycles, and then REF steps its phase by 200 ps and the run goes on for the model's settling time
from that step. The in-lock figures come only from runs that locked.

| Figure | tt | ss_hot | ff_cold | Limit | Source, bench |
|---|---|---|---|---|---|
| transistor loop locked at 720 MHz | 1 | 1 | 1 | 1 | extracted vco, loop |
| settled after the close (µs) | 3.78 | 3.75 | 3.85 | | extracted vco, loop |
| static phase error (ps) | 1.1 | 13.3 | 4.2 | 100 | extracted vco, loop |
| V_CP - V_REF in lock at 720 MHz (mV) | 2.88 | 3.83 | 2.90 | 60 | extracted vco, loop |
| reference spur (dBc) | -61.8 | -60.8 | -62.9 | -35 | extracted vco, loop |
| power with the pad driver (mW) | 7.12 | | | 16 at tt | extracted vco, loop |
| duty cycle at the pad in lock (%) | 49.42 | 49.24 | 49.75 | | extracted vco, loop |
| supply current with every control low, as in OFF (µA) | 0.030 | 0.268 | 4.72 | 10 (DR22) | extracted vco, powerdown |
| model against transistors, response to a 200 ps REF phase step (%) | 10.4 | 6.7 | 9.2 | 20 | model and extracted vco, loop |
| model against transistors, acquisition from the preset band (%) | 1.5 | 12.1 | 8.9 | 20 (project) | model with the area run and extracted vco, loop |
| largest V_CP - V_REF after the phase step, in lock before it (mV) | 40.7, 11.3 | 39.1, 8.5 | 46.9, 21.4 | | extracted vco, loop |
| V_CP - V_REF at 560 MHz, worst of 10 mismatch samples (mV) | 10.1 | | | 60 | extracted vco, pump |
| pump UP/DN mismatch, worst of 10 samples (%) | 2.51 | | | 5 (plan) | extracted vco, pump |
| static phase error from mismatch, worst of 10 samples (ps) | 12.4 | | | 15 (plan) | extracted vco, pump |
| supply pushing at the ring, worst of 0.1, 1 and 5 MHz (%/%) | 0.0114 | 0.0199 | 0.0120 | 0.05 | extracted vco, pushing |
| supply pushing at the pad, worst of 0.1, 1 and 5 MHz (%/%) | 0.0337 | 0.0483 | 0.0252 | 0.05 (project) | extracted vco, pushing |
| phase margin, worst over N 14 to 18 and the bands and trims the controller can set (°) | 60.7 | 63.8 | 55.8 | 50 | model, blocks |
| closed-loop bandwidth over N 14 to 18 (MHz) | 1.483 to 1.527 | 1.432 to 1.498 | 1.506 to 1.558 | 0.8 to 2.5 | model, blocks |
| bandwidth at N = 18 against N = 14, lowest and highest over the bands and trims the controller can set (%) | -0.52, +0.62 | +1.24, +3.99 | -2.34, +0.25 | ±5 (DR1) | model, blocks |
| bandwidth at N = 18 against N = 14 with the pump at a fixed T = 32 (%) | -8.65, +3.27 | -9.63 | -4.77 | | model, blocks |
| pump trim T at N = 14 to 18, usual outcome of the search (I_CP = 40 µA × T / 32) | 30, 32, 34, 31, 33 | 31, 33, 35, 33, 35 | 32, 31, 33, 31, 33 | 16 to 47 | model rule, blocks |
| I_CP up and down at T = 32 (µA) | 40.04, 40.20 | 33.73, 33.81 | 48.95, 49.30 | | schematic, blocks |
| random jitter, 10 kHz to 20 MHz (ps rms) | 7.56 | 9.35 | 5.62 | 15 | model estimate, blocks |
| lock time from the preset band (µs) | 3.73 | 4.05 | 3.58 | 10 (stretch) | model, blocks |
| supply jitter, 20 mV ripple 0.1 to 10 MHz (ps p-p) | 43.3 | 52.7 | 54.2 | 60 (stretch) | model, blocks |
| supply jitter at the pad, 20 mV at 1 MHz, N = 18 (ps p-p) | 41.4 (model), 47.3 (transistor loop) | 52.1 (model) | 49.1 (model) | model within 20 % of the loop (DR25) | model, blocks; extracted vco, supply_ripple |
| lowest frequency covered (MHz) | 149.4 | 100.1 | 234.7 | at most 560 | extracted vco, ring with regulator |
| highest frequency covered (MHz) | 1490.7 | 1066.7 | 2076.8 | at least 720 | extracted vco, ring with regulator |
| least band overlap (MHz) | 394.9 | 271.9 | 572.7 | at least 15 | extracted vco, ring with regulator |
| band 0 over band 7 at V_MID | 2.80 | 2.92 | 2.62 | at least 2.6 (plan) | extracted vco, ring |
| largest band step at V_MID (%) | 20.7 | 22.3 | 19.7 | at most 25 (plan) | extracted vco, ring |
| V_REG/VDD, worst of 0.1, 1 and 5 MHz (dB) | -48.7 | -44.1 | -48.6 | -42 (plan) | schematic, regulator |
| regulation loop margin, light and heavy load (°) | 60.3 | 62.6 | 54.0 | 50 | schematic, regulator |
| V_REG error at the end of PRESET from a cold start (%) | 0.013 | 0.044 | 0.129 | 0.5 (plan) | schematic, regulator |
| V_REG error 256 cycles after a preset change (%) | 0.021 | 0.081 | 0.122 | 0.5 (plan) | schematic, regulator |
| V_LOW preset over VDD | 0.4692 | 0.4687 | 0.4692 | 0.46 to 0.48 (plan) | schematic, regulator |
| V_REF ripple with its real load (mV/V) | 1.31 | 1.30 | 1.34 | 2 (plan) | schematic, bias |
| dump node against V_REF, lowest and highest of nine operating points at T = 32 and 47 (mV) | -1.22, +2.44 | -1.37, +2.02 | -1.13, +3.15 | ±10 (DR20) | schematic, chargepump |
| V_REF error at the end of BIAS (%) | 0.019 | 0.057 | 0.133 | 1 (plan) | schematic, bias |
| phase margin and bandwidth on the margins bench (°, MHz) | 60.6, 1.484 to 1.528 | 63.8, 1.433 to 1.499 | 55.8, 1.514 to 1.558 | 50, 0.8 to 2.5 (project) | model, margins |
| logic bench failures, calibration fault, unknown outputs | 0, 1, 0 | | | 0, 1, 0 | model, logic (Icarus) |
| monitor flag above, below and inside the range, off frequency, FB stopped, bench failures | 1, 1, 0, 1, 1, 0 | | | 1, 1, 0, 1, 1, 0 | RTL, monitor (Icarus) |
| pll_ctrl route violations | 0 | | | 0 | routed pll_ctrl, flow |
| pll_ctrl setup slack, slow and fast corner (ns) | 1.618, 5.080 | | | 0 | routed pll_ctrl, flow |
| pll_ctrl hold slack, slow and fast corner (ns) | 0.259, 0.117 | | | 0 | routed pll_ctrl, flow |
| duty monitor's reading error, worst of 40, 50 and 60 % (points) | 0.180 | 0.269 | 0.169 | 1.0 (project) | schematic, duty |
| duty monitor's reading error, worst of 10 mismatch samples (points) | 0.297 | | | 1.0 (project) | schematic, duty |
| duty flag above, below and inside 45 to 55 % | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 (project) | schematic, duty |
| duty monitor's supply current, enabled (µA) | 27.4 | 20.7 | 33.2 | 100 (project) | schematic, duty |
| duty monitor's ripple at 560 MHz (% of VDD), DAC settling (ns) | 0.023, 168.0 | 0.014, 249.7 | 0.041, 115.7 | 0.1, 337.5 (project) | schematic, duty |
| pad rise and fall with the duty monitor on it (ps) | 118.2, 83.3 | 138.6, 110.1 | 99.8, 65.1 | 150 (project) | schematic, duty |

The drawn cell itself (`signoff run signoff/vco.toml` in the same CI run) passes DRC in the KLayout deck
and in Magic's full rules, LVS against spice/vco.spice, and its row drawn_top (band 0 at 0.80 VDD from a
source with EN at VDD, loaded as in pll_core: 1488.0, 1052.2 and 2080.0 MHz at tt, ss_hot and ff_cold, at
least 720), and its planted fault (one band capacitor unit left unconnected) fails LVS. The run prints the
cell's area, 9458.3 µm² (vco.area_um2, 8703.9 µm² before the guard rings of DR21). The ring and its band
switches sit inside a continuous P+ ring on VSS with an N-well ring on VDD outside it, and the level shifter
has its own P+ ring on VSS and a VDD tap ring around its N-well. doc/blocks/layout.md gives the rings and
the capacitance of each net, summed from the netlist that `signoff extract signoff/vco.toml vco` writes,
and doc/blocks/vco.md every band before and after extraction. signoff/pll.toml simulates
build/layout/vco_merged.spice, the same extraction with its 74 finger devices merged into the schematic's 41
and its capacitors written in a fixed order, so that one layout always gives the same netlist (`extracted`
on the vco cell, doc/blocks/layout.md).

The transistor loop's figure at 1 MHz of supply ripple is from the supply_ripple bench (`make supply-
ripple`, outside CI) on commit a3168b2, before the op-amp's enable, the guard rings, the pump trim and the
PFD's own flops, and the model's from the blocks bench of this run, 12.5 % below it; the transistor run was
not repeated on this state. At tt, N = 14 the band search can keep band 3 or band 4, each with its own trim,
and every model figure is the worst over the bands and trims that the controller can set (band 3 at T = 30
gives the random jitter, band 4 at T = 34 the least bandwidth, the phase margin and the lock time). The
transistor loop runs at the trim that pll_ctrl sets with the preset band (T = 33, 35 and 33 at tt, ss_hot
and ff_cold), and the pump bench's samples at that of its 560 MHz lock point (T = 30 in band 3). The
mismatch samples run at tt only, as the rows ask. The faults check reran the margins bench at the three
corners under the planted R2 slip (bandwidth_max FAULT_R2), the bias bench under the V_REF divider slip
(FAULT_VREF of VDD), the monitor bench under the long window, the chargepump bench with the dump buffer on
V_CP (dump node FAULT_DUMP below V_REF), the logic bench with each duty bit read one REF cycle early
(FAULT_LOGIC failures) and the duty bench with the top string switch drawn at L = 5 µm (reading error
FAULT_DUTY points), and caught all six in FAULT_WALL s of wall time. signoff/pending lists every row that is not met
with its reason, and doc/attempts/ keeps the recorded attempts on the rows that are still open.

### CPU of the sign-off

The whole .ci/run took 2518 s (42 minutes) on 8 cores with CI=true and an empty HOME, and 9,578 s of CPU
(/usr/bin/time of .ci/run, clean-clone run of bf1b16b). The table gives each bench's CPU (cpu_s as printed,
and for a deck bench the wall time of its single-threaded run) in that run, beside the bench's guard.
Benches without a row (tspc, pfd, divider, opamp, regulator_release, vco_output, driver, behavioural,
supply_ripple) are not run by the sign-off.

| Bench or fault | tt | ss_hot | ff_cold | Sum (s) | Guard (minutes) |
|---|---|---|---|---|---|
| loop | 884 | 797 | 1027 | 2708 | 150 |
| pushing, 0.1 / 1 / 5 MHz | 254 / 140 / 74 | 229 / 129 / 70 | 283 / 157 / 88 | 1425 | 60 |
| blocks | 454 | 417 | 484 | 1355 | 60 |
| duty, 10 samples at tt | 151, and 38 to 64 a sample | 140 | 164 | 926 | 20 |
| pump, 10 samples at tt | 38 to 45 a sample | | | 410 | 15 |
| flow | 446 | | | 446 | 60 |
| ring (deck) | 93 | 86 | 108 | 288 | 30 |
| regulator (deck) | 35 | 34 | 37 | 107 | 30 |
| bias (deck) | 30 | 29 | 32 | 91 | 30 |
| chargepump (deck) | 10 | 9 | 11 | 29 | 30 |
| margins | 19 | 16 | 19 | 53 | 15 |
| powerdown | 21 | 30 | 51 | 103 | 10 |
| logic, monitor | 26, 8 | | | 34 | 10, 10 |
| fault: R2 slip on the margins bench | | | | 104 | 15 |
| fault: V_REF divider slip on the bias bench | | | | 184 | 30 |
| fault: monitor window | | | | 16 | 10 |
| fault: dump buffer on V_CP on the chargepump bench | | | | 50 | 30 |
| fault: duty bit read early on the logic bench | | | | 54 | 10 |
| fault: DAC string cut from VDD on the duty bench | 430 | 443 | 455 | 1328 | 20 |

The benches and faults sum to 9,709 s (a bench's cpu_s holds the ngspice runs it waits for, a deck bench
counts its wall time, and the faults' share was read from their own logs), and /usr/bin/time gave 9,578 s
for the whole .ci/run, within the 10,000 s budget of DR23, against 15,708 s in the clean-clone run of
5ada80d. The same benches took 49 % to 59 % less CPU than in that run (the loop 2708 s against 6054 s, the
pushing bench 1425 s against 3387 s, the blocks bench 1355 s against 2632 s), and their decks changed only
by the duty monitor's averager on the pad, so the fall is the machine's and not the design's: the run of
5ada80d had about six jobs at once, and this run's load was not recorded. The duty bench and its fault add
2254 s, the fault the more because a cut string sends every search to the end of the code range. The
clean-clone run of ec187c4, on the same circuits, benches and faults, spent 11,028 s (/usr/bin/time, 45
minutes), with the loop at 3,177 s, the pushing bench at 1,689 s and the duty bench at 1,116 s, so the
total moves by about 15 % with the load and the budget is not held; ci_cpu stays in signoff/pending. At
this run's CPU a 2-core machine would need about 80 minutes.

## Tools

The project needs the kit and tools of the machine image: ngspice, the SKY130 PDK under $PDK_ROOT, Icarus
Verilog, Yosys, Magic, KLayout (with its Python module under $PYTHON_EXE, for the layout plots), OpenROAD
with the OpenROAD-flow-scripts at $FLOW_HOME (pll_ctrl to a routed layout on sky130hd, doc/blocks/flow.md)
and `signoff`, the sign-off command. `signoff run signoff/vco.toml` holds the drawn oscillator cell to DRC, LVS
and its one row, and `signoff run signoff/pll.toml` judges every row of the specification on the
extracted cell. Each prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which is the state of this design now. Python 3
with numpy, scipy, matplotlib and pytest runs the measurements, the model, the plots and the tests, and
cocotb 2.1 (with find_libpython) runs the logic bench.

## Use

On a fresh machine with the image's tools, the typical transistor loop runs, prints its figures and
writes doc/plots/lock_tt.png with:

    python3 -m pip install numpy scipy matplotlib pytest cocotb find_libpython && make loop

The tests pass with:

    python3 -m pip install numpy scipy matplotlib pytest cocotb find_libpython && python3 -m pytest -q tests

Other targets:

| Target | What it runs |
|---|---|
| `make bench BENCH=regulator CORNER=ss_hot` | one block bench (bias, tspc, pfd, divider, chargepump, opamp, regulator, regulator_release, ring, vco_output, driver, pump, margins) |
| `make layout` | the oscillator cell drawn by Magic from layout/vco.tcl, into build/layout/vco.gds, and its flat extraction with parallel fingers merged, build/layout/vco_merged.spice, which signoff/pll.toml simulates |
| `make layout-plot` | doc/plots/vco_layout.png from the GDS, with KLayout's Python module |
| `make blocks` | the block measurements and the model's figures at a corner |
| `make loop-corners` | the transistor loop at tt, ss_hot and ff_cold, with the lock plots |
| `make logic` | pll_ctrl in Icarus against the model, its reset test and Yosys |
| `make pushing` | the pushing bench at 5 MHz and its plot |
| `make phase-noise` | the blocks bench and the phase-noise plot by source |
| `make supply-ripple` | the transistor loop at tt with a 20 mV, 1 MHz sinusoid on VDD and the pad's time-interval error, the check of the model's supply jitter (doc/blocks/model.md) |
| `make band-tables` | the ring bench at the three corners and the committed band tables |
| `make design` | the continuous-time loop check of the filter |
| `make behavioural STAGE=loop_swap_regulator` | a stage of the behavioural loop |
| `make tuning` | the ring bench and doc/plots/tuning_tt.png |
| `make crossings` | every block bench, the pump and the pushing bench at the four crossing corners of benches/crossings.toml, JOBS runs at a time (3), recorded in doc/crossings.md |
| `make monitor` | the frequency monitor in Icarus with FB from the bench: flags above, below and inside the range at every N, FB 5 % and 30 % off in LOCKING and FAULT, FB stopped, loss of lock, dropped windows, reset and refused range |
| `make duty CORNER=ss_hot` | the duty monitor's bench at a corner: the pad driver into 1 pF from sources of 40 to 60 % duty, the monitor's reading against the pad's crossings, flags, current and the DAC's settling |
| `make flow` | pll_ctrl through the OpenROAD flow in $TMPDIR/pll_ctrl_flow, its figures and doc/plots/pll_ctrl_layout.png |
| `make signoff` | the whole sign-off |

.ci/run installs the packages, runs the tests, draws the oscillator cell, runs the whole sign-off of both
configurations (signoff/vco.toml, then signoff/pll.toml) and prints signoff/pending.
