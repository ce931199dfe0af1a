# humming-rail datasheet

humming-rail is an integer-N clock PLL for the forwarded clock of a die-to-die link on SKY130. It multiplies a 40 MHz reference by N = 14 to 18 and drives the link's clock pad. The ring oscillator runs on a regulated supply V_REG, and the op-amp that regulates V_REG is also the integrator of the loop filter, which sits between the pump output V_CP and V_REG. The op-amp therefore holds V_CP at V_REF at every corner and frequency, and pump charge into V_CP lowers the frequency, so UP and DN are crossed at the pump. The technique follows "A 990-µW 1.6-GHz PLL Based on a Novel Supply-Regulated Active-Loop-Filter VCO" (Choi et al., IEEE TCAS-II, 2013), section II.

The IP has two parts. pll_core (spice/pll_core.spice) is the analog top and holds all analog blocks as transistors. pll_ctrl (rtl/pll_ctrl.sv) is synthesisable logic clocked by REF that brings the loop up, searches the band, watches lock and frequency, runs the duty monitor's conversions and holds the registers.

## Features

- Output from 560 to 720 MHz in 40 MHz steps (N × 40 MHz), from a single 1.8 V supply
- Supply-regulated three-stage ring with a 3-bit band trim, and an active loop filter around the regulator's op-amp
- Automatic band search with end-band presets, or a band set by register
- Pump current set by the search from the band and its count, which holds the loop bandwidth within a few per cent over N, or set by register
- Lock and loss-of-lock detector with a sticky LOST flag, and fault flags for a missing band, a stopped FB and a failed lock
- Frequency monitor over 1024 reference cycles with a programmed range and a sticky flag
- Duty-cycle monitor at the pad, read in 1/256 of the period within 0.4 percentage points, with a programmed range and a sticky flag
- pll_ctrl routed by the stock OpenROAD flow on sky130hd
- Four-stage inverter driver for a 1 pF pad
- Synchronous 16-bit register port clocked by REF

## Block diagram

```
               address[3:0], write_data[15:0], write   read_data[15:0]
                                  |                          ^
                                  v                          |
  rst_n ------------>+-------------------------------------------------+
                     | pll_ctrl: sequencer, band search, lock          |---> locked
  REF ----+--------->| detector, frequency and duty monitors, registers|---> fault
          |          +-----------------------+-------------------------+
          |                                  |                    ^ fb
          |      EN, FAST, CAL, P1, P0,      |                    |
          |      PUMP_EN, B2..B0, N4..N0     v                    |
 .........|.......................................................|......... pll_core
          |                                                       |
          |   +-------------+  V_REF, IREF, IBUF                  |
          |   | bias        |-----> pump and op-amp               |
          |   | (EN, FAST)  |                                     |
          |   +-------------+                                     |
          v                                                       |
     +-----------+   UP, DN   +--------------------+              |
     | PFD       |----------->| pump, UP and DN    |              |
     | (PUMP_EN) |            | crossed, dump      |              |
     +-----------+            | branch on its own  |              |
          ^                   | buffer             |              |
          |                   +---------+----------+              |
          |                             | V_CP                    |
          |                  +----------+----------+              |
          |                  |                     |              |
          |          +-------+--------+      R1 C1 || R2 C2       |
          |  V_REF ->| op-amp         |            |              |
          |          | (+ V_CP,       |            |              |
          |          |  - V_REF),     |            |              |
          |          | presets (CAL,  |            |              |
          |          | P1, P0)        |            |              |
          |          +-------+--------+            |              |
          |                  | gate, R_C and C_C   |              |
          |                  | to VDD              |              |
          |     VDD ---[ pass PMOS ]---------------+---- V_REG    |
          |                                        |              |
          |                         +--------------+---------+    |
          |                         | vco: 3-stage ring on   |    |
          |                         | V_REG with band trim   |    |
          |                         | (B2..B0), level        |    |
          |                         | shifter to VDD         |    |
          |                         +-----------+------------+    |
          |                                     | CLK             |
          |                                     +----> driver ----|---> CLK_OUT (pad, 1 pF)
          |      FB   +------------+            |                 |
          +-----------| divider    |<-----------+                 |
                      | (N4..N0)   |---------------- FB ----------+
                      +------------+

                           +----------------------------+
  CLK_OUT at the pad ----->| duty: averager, DAC,       |---> duty_compare to pll_ctrl
  REF (CMP_CLK) ---------->| comparator with input swap |
  duty_enable, duty_swap,  |                            |
  duty_code[6:0] --------->|                            |
  from pll_ctrl            +----------------------------+
```

The pump's sources are steered either to V_CP or to a dump node that a unity-gain buffer in the pump holds at V_REF, so the dump branch returns to V_REF and no pump current reaches the V_REF net. The filter holds R1 = 2 kΩ, C1 = 4 pF, R2 = 2 kΩ and C2 = 200 pF of res_high_po and cap_mim_m3_1, and I_CP is 4 × IREF (40 µA at tt) for every N. While CAL is high the regulator holds V_REG at a preset fraction of VDD chosen by P1 P0, and pll_ctrl keeps PUMP_EN low, so the pump dumps both currents. The oscillator cell (vco) holds the ring, its band capacitors and switches, and the level shifter. It is the only drawn block (layout/vco.tcl). The ring and its switches sit inside a P+ substrate ring on VSS with an N-well ring on VDD outside it, and the level shifter has its own substrate ring and VDD tap ring. The cell's EN input opens the level shifter's feedback and grounds its input while low, so that CLK rests at VSS. Every other block is a schematic with junction areas and estimated wire loads.

The pad driver (spice/driver.spice) is a non-inverting chain of four inverters on VDD with a taper of about 2.8, ending in 44 µm of NMOS and 108 µm of PMOS. Every NMOS is lvt and the first stage is 2/5 µm, which keeps the chain's delay short. That delay sits on raw VDD, so it moves with supply ripple and adds to the pushing at the pad. The last stage is sized for edges under 150 ps at ss_hot into 1 pF and no larger, because the 1 pF load alone takes 2.3 mW of the driver's 3.5 mW budget at 720 MHz.

The duty monitor (spice/duty.spice) sits on CLK_OUT at the pad. A two-section RC averager (65 kΩ and 300 fF, 20 kΩ and 1 pF) turns the pad clock into its mean voltage, a 128-unit res_high_po string across VDD with a seven-level lvt transmission-gate tree gives the tap of the code that pll_ctrl drives, and a StrongARM comparator clocked by REF compares the two behind an input swap. Only the averager's first resistor is on the pad, about 9 fF of the pad's 1 pF with its route. DUTY_EN low opens the string's switches and holds the comparator in precharge. doc/blocks/duty.md gives its design.

## Pins

### IP pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | analog supply | 1.8 V rail of pll_core, which also feeds the ring through the pass device |
| VSS | supply | analog supply | ground, substrate and resistor body |
| REF | input | REF | 40 MHz reference, to pll_core's REF and pll_ctrl's ref_clk |
| rst_n | input | asynchronous | pll_ctrl reset, active low, released through synchronisers on REF and on FB |
| address[3:0] | input | REF | register address |
| write_data[15:0] | input | REF | register write data |
| write | input | REF | write strobe, sampled on the rising edge of REF |
| read_data[15:0] | output | REF | the register at address, one REF cycle after address is presented |
| locked | output | REF | high in state LOCKED |
| fault | output | REF | high while FAULT_NOBAND, FAULT_NOFB or FAULT_NOLOCK is set |
| CLK_OUT | output | pad | output clock, N × 40 MHz, into the 1 pF pad |

### Pins joined inside the IP

pll_ctrl drives the control inputs of pll_core, and FB returns to pll_ctrl. Each pll_ctrl output comes straight from a flop, so no state decode can glitch a control input.

| pll_ctrl | pll_core | Domain | Function |
|---|---|---|---|
| en | EN | REF | core enable. Low powers the bias down and arms its start-up, turns the op-amp's bias and output stage off, holds the pass device off and parks the oscillator cell's level shifter with CLK at VSS |
| fast | FAST | REF | with EN high, bypasses the V_REF filter (state BIAS only) |
| cal | CAL | REF | regulator preset mode, V_REG held at the preset that P1 P0 select |
| p1, p0 | P1, P0 | REF | preset: 00 V_MID (0.65 VDD), 01 V_LOW (0.47 VDD), 10 V_HIGH (0.80 VDD). 11 is never driven |
| pump_en | PUMP_EN | REF | PFD enable. Low holds both PFD flops in reset, so the pump dumps both currents |
| band[2:0] | B2..B0 | REF | band code, B0 the LSB. A higher code switches in more capacitance and runs slower |
| div[4:0] | N4..N0 | REF, static | divide ratio in binary, 14 to 18, N0 the LSB |
| fb | FB | FB | divided clock, one rising edge every N output cycles, to the PFD and to pll_ctrl |
| duty_enable | DUTY_EN | REF | the DUTY_EN bit of CTRL. Low cuts every current of the duty monitor |
| duty_swap | SWAP | REF | the comparator's input swap, 0 while the duty monitor is off |
| duty_code[6:0] | D6..D0 | REF | the DAC's trial code, tap at c/128 of VDD, 0 while the duty monitor is off |
| duty_compare | DUTY_OUT | REF | the comparator's decision, evaluated while REF is low and held until the next evaluation, taken through two flops |

pll_core also takes REF to the duty monitor's comparator clock (CMP_CLK).

FB is asynchronous to REF until the loop locks. pll_ctrl counts it in the FB clock domain and returns the count through a handshake (see Integration). pll_core's control inputs are VDD-level logic, so pll_ctrl's outputs must swing from VSS to pll_core's VDD.

The project holds no netlist that joins the two parts. pll_ctrl has been simulated against the loop model only, and the transistor loop is driven by sources at the levels that pll_ctrl sets in PRESET and then in CLOSE and LOCKING.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.80 | 1.89 | V |
| Temperature | -40 | 25 | 105 | °C |
| Reference frequency | | 40 | | MHz |
| Divide ratio N | 14 | | 18 | |
| Pad load on CLK_OUT | | 1 | | pF |

The benches drive REF from a 50 Ω source with 100 ps edges. The phase noise of the reference is outside the IP and is in no figure below.

The figures are taken at three corners. Four crossings that the specification's ranges also allow were run outside CI and are described under Crossings.

| Corner | Process | VDD (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 25 | typical |
| ss_hot | ss | 1.71 | 105 | high |
| ff_cold | ff | 1.89 | -40 | low |

## Electrical characteristics

The figures in this section come from the clean-clone CI run of commit 746e990 unless its row says otherwise. The Run column names the configuration, `signoff run signoff/pll.toml` (pll.toml) or `signoff run signoff/vco.toml` (vco.toml), and the bench of that run. Typ is the tt figure, and Min and Max name the corner or mismatch sample where they occur. Note that signoff's table of a configuration of kind models labels every row "on the schematic". The notes of the same run list the blocks simulated from their SPICE netlists, and vco is not among them.

| Source | What was simulated |
|---|---|
| loop | the transistor loop with the extracted oscillator, that is pll_core with the oscillator cell from its extracted layout (capacitance only) and the other blocks from their schematics |
| bench | a block bench of the extracted oscillator cell with its schematic neighbours as in pll_core |
| layout | the drawn oscillator cell alone, from its layout and its extracted netlist |
| model | the sampled loop model (pll/model.py) on block figures measured in the same run, with the extracted oscillator and schematic blocks |
| estimate | a model estimate from .noise and the ring's impulse sensitivity, shaped by the loop model. It is not a noisy transient |
| schematic | schematic blocks only |
| RTL | pll_ctrl from rtl/pll_ctrl.sv, in Icarus or yosys |
| flow | the routed pll_ctrl with the parasitics that the OpenROAD flow extracts |

### Frequency and band coverage

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Output frequency in lock | N = 18 | 719.995 (ss_hot) | 719.999 | 720.000 (ff_cold) | MHz | | loop | pll.toml, loop |
| Lowest frequency covered | band 7 at V_LOW | 100.1 (ss_hot) | 149.4 | 234.7 (ff_cold) | MHz | at most 560 | bench | pll.toml, ring |
| Highest frequency covered | band 0 at V_HIGH | 1066.7 (ss_hot) | 1490.7 | 2076.8 (ff_cold) | MHz | at least 720 | bench | pll.toml, ring |
| Least overlap of adjacent bands | V_LOW to V_HIGH | 271.9 (ss_hot) | 394.9 | 572.7 (ff_cold) | MHz | at least 15 | bench | pll.toml, ring |
| Fastest band of the cell alone | band 0, V_REG = 0.80 VDD from a source, EN at VDD, loaded as in pll_core | 1052.2 (ss_hot) | 1488.0 | 2080.0 (ff_cold) | MHz | at least 720 | layout | vco.toml, vco |

The ring bench supplies the cell through the regulator at each preset level. Each N falls in a band at a V_REG between V_LOW and V_HIGH. The controller keeps the bands and sets the pump trims below in the logic bench of the same run (model, on the committed band tables of the extracted cell, pll.toml, logic). At tt and N = 14 bands 3 and 4 lie within 0.03 counts of a tie, and either can be kept (band 4 with T = 34 in about 13 % of FB phases). Where a count can fall either way the trim can differ by one step. The model judges each of its figures at the worst band and trim.

| N | tt band, T, V_REG (V) | ss_hot band, T, V_REG (V) | ff_cold band, T, V_REG (V) |
|---|---|---|---|
| 14 | 3, 30, 1.131 | 1, 31, 1.067 | 7, 31, 1.224 |
| 15 | 3, 32, 1.167 | 1, 33, 1.103 | 6, 31, 1.209 |
| 16 | 3, 34, 1.203 | 1, 35, 1.139 | 6, 33, 1.247 |
| 17 | 2, 31, 1.146 | 0, 33, 1.074 | 5, 31, 1.220 |
| 18 | 2, 33, 1.177 | 0, 36, 1.105 | 5, 33, 1.254 |

### Lock and in-lock figures

The transistor loop runs at N = 18 from the preset band at V_MID with 2 ns of initial phase error, for the model's settling time at that corner plus a 40-cycle window. It is locked when each of the 40 REF edges of that window has one FB edge, with the phase error within 20 ps peak to peak and a mean of at most 100 ps. The in-lock figures come only from a run that locked. REF then steps its phase by 200 ps, and the loop's response is compared with the model's (Loop dynamics below).

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Transistor loop locked | N = 18 | 1 (all corners) | 1 | 1 | | 1 at each corner | loop | pll.toml, loop |
| Lock time from the preset band | worst over N, start level, closing phase and the bands and trims the controller can set | 3.58 (ff_cold) | 3.73 | 4.05 (ss_hot) | µs | at most 10 (stretch) | model | pll.toml, blocks |
| Static phase error, magnitude | N = 18, in lock | 1.1 (tt) | 1.1 | 13.3 (ss_hot) | ps | at most 100 | loop | pll.toml, loop |
| V_CP - V_REF | N = 18, in lock | 2.88 (tt) | 2.88 | 3.83 (ss_hot) | mV | at most 60 | loop | pll.toml, loop |
| V_CP - V_REF | N = 14, pump and regulator in lock at T = 30, 10 mismatch samples at tt | 0.84 (sample 6) | | 10.09 (sample 7) | mV | at most 60 | bench | pll.toml, pump |
| Pump UP/DN mismatch | 10 mismatch samples at tt, T = 30 | 0.24 (sample 3) | | 2.51 (sample 2) | % | at most 5 | bench | pll.toml, pump |
| Static phase error from pump and PFD mismatch | 10 mismatch samples at tt, T = 30 | 0.18 (sample 3) | | 12.36 (sample 7) | ps | at most 15 | bench | pll.toml, pump |
| Reference spur | 40 MHz offset, N = 18 | -62.9 (ff_cold) | -61.8 | -60.8 (ss_hot) | dBc | at most -35 | loop | pll.toml, loop |

The signed static phase error in lock is +1.1, -13.3 and +4.2 ps at tt, ss_hot and ff_cold, negative where FB leads REF. The pump's dump node follows V_REF within -1.37 to +3.15 mV over the chargepump bench's nine operating points at the three corners, each at T = 32 and at T = 47 (rows dr20_dump_offset_low and dr20_dump_offset_high, at most 10 mV either way, schematic, pll.toml, chargepump).

### Jitter and supply sensitivity

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Random jitter | 10 kHz to 20 MHz, worst N, band and trim of the corner | 5.62 (ff_cold) | 7.56 | 9.35 (ss_hot) | ps rms | at most 15 | estimate | pll.toml, blocks |
| Phase noise | 1 MHz offset, worst N of the corner | -99.1 (ff_cold) | -97.6 | -96.2 (ss_hot) | dBc/Hz | | estimate | pll.toml, blocks |
| Supply jitter | 20 mV sinusoid on VDD from 100 kHz to 10 MHz, worst | 43.3 (tt) | 43.3 | 54.2 (ff_cold) | ps p-p | at most 60 (stretch) | model | pll.toml, blocks |
| Supply jitter at 1 MHz | 20 mV sinusoid on VDD at 1 MHz, N = 18 | 41.4 (tt) | 41.4 | 52.1 (ss_hot) | ps p-p | | model | pll.toml, blocks |
| Supply jitter at 1 MHz, transistor loop | 20 mV sinusoid on VDD at 1 MHz, N = 18, tone of the pad's time-interval error | | 47.3 | | ps p-p | model within 20 % of it (DR25) | loop | supply_ripple bench, commit a3168b2 (before the op-amp's enable and the guard rings), outside CI |
| Supply pushing at the ring | 1 % VDD ripple at 0.1, 1 and 5 MHz, loop opened at the pump, at the N and band with the larger K_VCO VDD / f (14 in band 3 at tt, 14 at ss_hot and ff_cold) | 0.0114 (tt, 5 MHz) | 0.0114 | 0.0199 (ss_hot, 5 MHz) | %/% | at most 0.05 | bench | pll.toml, pushing |
| Supply pushing at the pad | as above, at CLK_OUT | 0.0252 (ff_cold, 5 MHz) | 0.0337 | 0.0483 (ss_hot, 5 MHz) | %/% | at most 0.05 (project) | bench | pll.toml, pushing |

The random jitter and phase noise estimate holds these sources:

| Source | How it enters |
|---|---|
| ring | impulse sensitivity and .noise on each of its three nodes, extracted cell |
| op-amp, V_REF, rest of the regulator, filter resistors | .noise of V_REG with the loop opened at the pump |
| pump and IREF | current noise into V_CP, weighted by the PFD reset width |
| PFD, divider, level shifter, pad driver | white timing noise of their edges at the lock point of the highest N |

The op-amp is the largest source (6.63, 8.14 and 4.85 ps at tt, ss_hot and ff_cold, same run), over the plan's 6 ps share at tt and ss_hot. The PFD, divider, level shifter and driver give 0.19 ps or less each. They add a white floor only, and their flicker noise, the noise of the PFD's reset path and the reference's own noise are not included.

The pushing bench runs pll_core with PUMP_EN low, so the loop is open at the pump, from V_CP and V_REG set at the lock point of the N whose K_VCO VDD / f is larger (the worst lock point of DR6). The whole divider runs on CLK at that N, and every FB period that the bench counts must hold exactly N ring cycles. In the run of c64558d, which ran both N, the other N gave the larger figure at tt and 5 MHz (0.0131 against 0.0122 %/% at the ring, the largest figure at tt) and at ss_hot and 1 MHz (0.0071 against 0.0046), so a figure here may read up to 8 % low (signoff/pending, pushing_lock_point). At tt the bench now runs N = 14 in band 3, the steepest point over the bands the controller can keep (K_VCO VDD / f 3.57, against 3.12 in band 4 and 3.23 at N = 18).

### Loop dynamics

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Phase margin | least over N = 14 to 18 and the bands and trims the controller can set | 55.8 (ff_cold) | 60.7 | 63.8 (ss_hot) | ° | at least 50 | model | pll.toml, blocks |
| Closed-loop bandwidth | over N = 14 to 18 and the bands and trims the controller can set | 1.432 (ss_hot) | 1.483 to 1.527 | 1.558 (ff_cold) | MHz | 0.8 to 2.5 | model | pll.toml, blocks |
| Bandwidth at N = 18 against N = 14 | over the bands and trims the controller can set at each | -2.34 (ff_cold) | -0.52 to +0.62 | +3.99 (ss_hot) | % | within ±5 (DR1) | model | pll.toml, blocks |
| Bandwidth at N = 18 against N = 14 with a fixed pump current | every point at T = 32, for comparison | -9.63 (ss_hot) | -8.65 to +3.27 | +3.27 (tt) | % | | model | pll.toml, blocks |
| Closed-loop peaking | greatest over N | 1.78 (ss_hot) | 2.14 | 2.68 (ff_cold) | dB | | model | pll.toml, blocks |
| Model against transistors, phase step | RMS of the per-cycle difference after a 200 ps REF step, in % of the transistor response's RMS | 6.73 (ss_hot) | 10.38 | 10.38 (tt) | % | at most 20 | model and loop | pll.toml, loop |
| Model against transistors, acquisition | the same over the acquisition from the preset band with 2 ns of phase error, the model with the area run's large-signal terms | 1.50 (tt) | 1.50 | 12.09 (ss_hot) | % | at most 20 (project) | model and loop | pll.toml, loop |

The margins include half a reference period of sampling delay. The model takes its parameters from the block figures of the same corner and run and is never fitted to the transistor loop. The transistor response after the step is 45 ps RMS at every corner, and the V_CP spike of the step's first pump pulse reaches 39 to 47 mV against 8 to 21 mV from the reset pulses in lock. The acquisition comparison takes the model's large-signal path from the loop bench's own area run (doc/blocks/model.md), and the small-signal model alone gives 14.3, 18.6 and 21.2 % there.

### Power, output and area

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Power | pll_core from VDD, N = 18 in lock, driver into 1 pF and the duty monitor's averager | 5.76 (ss_hot) | 7.12 | 9.10 (ff_cold) | mW | at most 16 at tt | loop | pll.toml, loop |
| CLK_OUT rise time, 10 to 90 % | driver alone, 720 MHz from 50 Ω with 100 ps edges, 1 pF | 99.2 (ff_cold) | 117.6 | 138.0 (ss_hot) | ps | | schematic | driver bench, build/driver_final |
| CLK_OUT fall time, 90 to 10 % | as above | 64.5 (ff_cold) | 82.4 | 109.8 (ss_hot) | ps | | schematic | driver bench, build/driver_final |
| Driver power | as above | 3.14 (ss_hot) | 3.45 | 3.78 (ff_cold) | mW | | schematic | driver bench, build/driver_final |
| Area of the oscillator cell | 114.3 × 82.75 µm, inside its guard rings | | 9458.3 | | µm² | | layout | vco.toml, vco.area_um2 |
| Supply current in OFF | pll_core with every control low, REF static at either level, duty monitor included | 0.030 (tt) | 0.030 | 4.72 (ff_cold) | µA | at most 10 | schematic, extracted vco | pll.toml, powerdown |
| Duty cycle at the pad | N = 18 in lock, from the loop's own waveform at the VDD/2 crossings | 49.24 (ss_hot) | 49.42 | 49.75 (ff_cold) | % | | loop | pll.toml, loop |

The power row is judged at tt only, and the loop bench printed the ss_hot and ff_cold figures from the same runs. The figure holds neither pll_ctrl nor the sources of REF and the control inputs, and the power of pll_ctrl was not measured. CI does not run the driver bench, so the driver rows come from the runs of the present driver recorded in doc/attempts/pushing_pad.md. The duty cycle at the pad is what the duty monitor reads in the chip, and the duty monitor's own figures are under Duty monitor. The output cell's own duty at OUT is printed by the vco_output bench (doc/blocks/vco.md), which CI does not run. Only the oscillator cell is drawn, so no area is given for the rest of pll_core.

## Start-up sequence

pll_ctrl leaves OFF only when ENABLE and START are both set, and reset clears both. One REF cycle is 25 ns.

| State | Code | EN | FAST | CAL | P1 P0 | PUMP_EN | Duration (REF cycles) | Duration (µs) | Next |
|---|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 00 | 0 | until ENABLE and START | | BIAS |
| BIAS | 1 | 1 | 1 | 1 | 00 | 0 | 64 | 1.6 | PRESET, FAST falls |
| PRESET | 2 | 1 | 0 | 1 | 00 | 0 | 256 | 6.4 | SEARCH, or TRIM in BAND_SET when MANUAL is set |
| SEARCH | 3 | 1 | 0 | 1 | 00 | 0 | four windows of about 88 (16 + 2 + 64 + about 6) | about 8.8 | TRIM, REACH or FAULT |
| REACH | 4 | 1 | 0 | 1 | 10 or 01 | 0 | about 328 (256 + 2 + 64 + about 6) | about 8.2 | TRIM or FAULT |
| TRIM | 9 | 1 | 0 | 1 | held | 0 | 16 | 0.4 | CLOSE |
| CLOSE | 5 | 1 | 0 | 0 | held | 0 | 1 | 0.025 | LOCKING |
| LOCKING | 6 | 1 | 0 | 0 | held | 1 | at least 4 windows of about 72 | at least 7.2 | LOCKED, PRESET or FAULT |
| LOCKED | 7 | 1 | 0 | 0 | held | 1 | | | LOCKING on a bad window, FAULT when FB stalls |
| FAULT | 8 | 1 | 0 | 1 | 00 | 0 | until a valid DIV write or ENABLE low | | PRESET or OFF |

ENABLE low returns any state to OFF on the next cycle, with all control outputs low and the band at 0. An unused state code falls into FAULT.

In OFF pll_core draws 0.028 µA at tt, 0.256 µA at ss_hot and 4.72 µA at ff_cold with REF static at either level (powerdown bench, an operating point of pll_core with the extracted oscillator cell, row powerdown_supply, at most 10 µA). EN low turns off the bias, the op-amp's bias string and output stage, holds the pass device's gate at VDD, and parks the oscillator cell's level shifter, so V_REG rests at 0.13 to 0.15 V and CLK at VSS. At ff_cold 4.71 µA of the figure is the divider's flops, whose dynamic nodes float while CLK is low (divider_power_down). The bench prints each block's share. Leaving OFF, EN starts the bias, the op-amp and the level shifter together (doc/blocks/regulator.md gives the regulator's cold start before and after the enable).

The band search is a successive approximation over B2..B0 with V_REG at V_MID. Each step sets a trial band, waits 16 cycles and counts FB over a 64-cycle window. A count of 64 or more keeps the trial bit. A fourth window counts the final band c, and the controller keeps c + 1 instead when its count lies strictly nearer 64. The kept count must lie within 16 of 64, or the search ends in FAULT with FAULT_NOBAND. REACH is taken only at the end bands, when band 0 still counts 62 or less (preset V_HIGH) or band 7 still counts 66 or more (preset V_LOW). REACH then closes the loop if the window reaches 64 from that side, and raises FAULT_NOBAND if it does not.

TRIM sets the pump current from the search's result (Calibration below). It computes T in its first seven cycles, moves the trim pins on the edge that ends the eighth, and waits the other eight cycles and CLOSE (225 ns in all) before PUMP_EN rises, against the pump's 157 ns to settle within 0.5 % after a full-scale step at ss_hot (doc/blocks/pump.md). CAL stays high, so the pump is off and dumping whenever the pins move.

In the logic bench on commit c43150d (model, `signoff sim signoff/pll.toml logic`, /work/runs/lead/logic1), START to LOCKED took 979 to 984 REF cycles (24.5 to 24.6 µs) in the cases without REACH, at each N with each of the seven committed band tables, and 1381 to 1387 cycles (34.5 to 34.7 µs) in the cases that go through REACH. The loop needs longer to settle from a REACH preset, because the band starts further from the target there.

### Lock detector

In LOCKING and LOCKED FB is counted in back-to-back 64-cycle windows, with about 8 cycles of handshake between them.

| Rule | Value |
|---|---|
| Good window | count 63 to 65, within one count (about 1.6 %) of 64 |
| Bad window | count 62 or less, or 66 or more |
| LOCKING to LOCKED | 4 good windows in a row |
| LOCKING to PRESET (a failed attempt) | 4 bad windows in a row |
| Failed attempts before FAULT_NOLOCK | 4, counted from the last LOCKED, valid DIV write or ENABLE low |
| LOCKED to LOCKING | 1 bad window, which sets LOST |
| Handshake limit | 256 REF cycles, then FAULT_NOFB with the pump off |

## Calibration

pll_ctrl calibrates the loop at every start, after every accepted DIV write and after a failed lock attempt, with the pump off and V_REG held at V_MID by the regulator's preset (CAL high). It measures the oscillator in each band that its search tries, as FB edges counted in a 64-cycle window of REF, and sets two things from those counts before the loop closes: the band (B2..B0) and the pump current.

The loop's bandwidth follows I_CP × K_VCO / N. The search leaves each N at a place of its own inside its band, and with K_VCO nearly constant inside a band, K_VCO / f at the lock point is the band's own K_VCO / f at V_MID times its count over 64. A fixed pump current therefore left the bandwidth at N = 18 up to 9.6 % below that at N = 14. In TRIM the controller sets

    I_CP = 40 µA × T / 32,   T = round(8 W / c), held to 16 to 47

where c is the kept band's count at V_MID (the fourth window's count, or the slower band's count from its binary step where that band is kept) and W is K_VCO / f at V_MID of band 3 over that of the kept band, in eighths of a step. The weights are fixed in the logic, as the mean of the blocks bench at tt, ss_hot and ff_cold, whose ratios agree within 1.6 %.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| W (eighths of a step) | 284 | 270 | 260 | 256 | 254 | 253 | 253 | 252 |

A REACH start takes T from the end band's count at V_MID, and a MANUAL start takes the band's weight at 64 counts (T = round(W / 8)). With ICP_MANUAL_EN set, TRIM applies MANUAL_T in place of the computed T. The trim pins move only in TRIM, while the pump is off, and at reset and in OFF they rest at T = 32. A table by band was chosen over a K_VCO measured by a second count at another preset, because the second count needs another preset and 256 more cycles of settling (about 6.4 µs of start-up), and the difference of two counts near 30 apart resolves K_VCO only to about 3 %, coarser than the weights' spread.

## Registers

The port is synchronous to REF and has no synchroniser, so the host must drive it from the REF domain. A write takes effect on the REF edge that samples write high, and read_data shows the register at address one REF cycle later. Bits not listed read 0, and addresses 11 to 15 read 0.

| Address | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | ENABLE | read, write | 0 | low returns the sequence to OFF |
| 0 | CTRL | 1 | START | read, write | 0 | with ENABLE, starts the sequence from OFF. Reads 0 once BIAS is entered |
| 0 | CTRL | 2 | MANUAL | read, write | 0 | skip the search and close the loop in BAND_SET |
| 0 | CTRL | 3 | DUTY_EN | read, write | 0 | powers the duty monitor and runs its conversions back to back in every state |
| 1 | DIV | 4:0 | N | read, write | 18 | divide ratio, 14 to 18 |
| 2 | BAND | 2:0 | BAND_SET | read, write | 0 | band used when MANUAL is set |
| 2 | BAND | 6:4 | BAND_FOUND | read | 0 | band in use after the search, REACH or a MANUAL start |
| 3 | STATUS | 3:0 | STATE | read | 0 | state code (see Start-up sequence), 9 for TRIM, where the pump trim is set before CLOSE |
| 3 | STATUS | 4 | LOCKED | read | 0 | state LOCKED |
| 3 | STATUS | 5 | LOST | read, write 1 to clear | 0 | a lock has ended, sticky |
| 3 | STATUS | 6 | FAULT_NOBAND | read | 0 | no band reaches the target |
| 3 | STATUS | 7 | FAULT_NOFB | read | 0 | the FB handshake stalled |
| 3 | STATUS | 8 | ERR | read, write 1 to clear | 0 | a register write was refused |
| 3 | STATUS | 9 | MON_FLAG | read, write 1 to clear | 0 | a monitor window counted outside MON_LO to MON_HI, or its handshake stalled (FB stopped), sticky |
| 3 | STATUS | 10 | FAULT_NOLOCK | read | 0 | the fourth lock attempt failed |
| 3 | STATUS | 11 | DUTY_FLAG | read, write 1 to clear | 0 | a complete duty conversion read below 2 × DUTY_LO or above 2 × DUTY_HI, sticky |
| 4 | MON_LO | 15:0 | MON_LO | read, write | 0x0000 | lowest count inside the range |
| 5 | MON_HI | 15:0 | MON_HI | read, write | 0xFFFF | highest count inside the range |
| 6 | MON_COUNT | 15:0 | MON_COUNT | read | 0 | FB count of the last complete monitor window, 0 after a stalled handshake |
| 7 | DUTY_LO | 6:0 | DUTY_LO | read, write | 0 | lowest duty inside the range, in 1/128 of the period |
| 8 | DUTY_HI | 6:0 | DUTY_HI | read, write | 127 | highest duty inside the range, in 1/128 of the period |
| 9 | DUTY | 7:0 | DUTY | read | 0 | the last complete reading, 256 times the duty |
| 10 | ICP | 5:0 | T | read | 32 | pump trim in use, I_CP = 40 µA × T / 32, set in TRIM from the band found and its count at V_MID |
| 10 | ICP | 13:8 | MANUAL_T | read, write | 32 | trim applied in place of the computed one while ICP_MANUAL_EN is set, 16 to 47, other values refused with ERR and both fields kept. Takes effect at the next TRIM |
| 10 | ICP | 15 | ICP_MANUAL_EN | read, write | 0 | TRIM applies MANUAL_T. Takes effect at the next TRIM |

A DIV write outside 14 to 18 is refused, and the whole 16-bit word is compared, so 0x8010 is refused as well. The old N is kept, ERR is set and the sequence goes on undisturbed. A write of MON_LO above MON_HI, or of MON_HI below MON_LO, is refused in the same way, and so is a write of DUTY_LO above DUTY_HI, of DUTY_HI below DUTY_LO, or of either above 127. Writing STATUS acts only on bits 5, 8, 9 and 11, where a 1 clears the flag. A write to MON_COUNT or DUTY is ignored.

## Frequency monitor

The monitor counts FB over windows of 1024 REF cycles (25.6 µs). Windows run back to back from CLOSE on, in LOCKING, LOCKED and FAULT alike and through the PRESET of a failed lock attempt, and a window is dropped only by an accepted DIV write, ENABLE low or reset. The first window opens in LOCKING two cycles after CLOSE, so the first windows after a start also count the acquisition. FB is the divided clock, so a locked loop counts 1024 at every N, and one count is about 0.1 % of frequency. This is finer than the lock detector, which accepts 63 to 65 counts in 64 (about 1.6 %).

At the end of each complete window the count is written to MON_COUNT, and MON_FLAG is set when the count lies below MON_LO or above MON_HI. Both ends belong to the range. MON_FLAG is sticky until STATUS is written with bit 9 set. Each half of a window's handshake is limited to 64 REF cycles. A handshake that runs out (FB stopped, or below about 1/20 of REF) sets MON_FLAG whatever the range and writes 0 to MON_COUNT, and the monitor arms again, so a stopped FB sets the flag again after every clear. With the reset range of 0 to 0xFFFF only a stall flags. A range of ±0.5 % is MON_LO = 1019 and MON_HI = 1029.

The monitor bench runs pll_ctrl alone in Icarus with FB driven by the bench at a set ratio to REF, so neither the loop model nor a transistor netlist is involved. Each case writes N (14 to 18), starts with MANUAL set and reaches LOCKED through the lock detector on the bench's FB. With MON_LO = 1020 and MON_HI = 1028, FB 1 % above MON_HI and 1 % below MON_LO must set MON_FLAG at every N, and FB half a count inside either end must never set it. FB 5 % and 30 % fast and slow, which never locks, must set it in the window that opens in LOCKING and in the one that runs into FAULT, and FB stopped inside a locked window or never started must set it through a stalled handshake. Further cases break a window by a DIV write, ENABLE low or a reset, read the window that spans a loss of lock, and write an inverted range. In the CI run (RTL, pll.toml, monitor) the bench gave the figures below.

| Row | Figure | Result | Limit |
|---|---|---|---|
| monitor_above | flag_above | 1 | 1 |
| monitor_below | flag_below | 1 | 1 |
| monitor_inside | flag_inside | 0 | 0 |
| monitor_off_frequency | flag_off | 1 | 1 |
| monitor_stopped | flag_stopped | 1 | 1 |
| monitor_failures | failures | 0 of 17 cases | 0 |

The run checked the count of 92 windows against the FB edges that the bench drove.

## Duty monitor

The duty monitor runs while DUTY_EN is set, whatever the loop's state. DUTY_START (16) REF cycles after DUTY_EN is set, pll_ctrl runs a 7-bit successive approximation over the duty monitor's DAC with SWAP low and then another with SWAP high. Each bit's trial code is applied on a rising edge of REF, the comparator evaluates while REF is low, and the decision for the bit is the one whose evaluation began 13.5 cycles after the code (DUTY_SETTLE = 14), taken through two synchroniser flops. The SWAP-low half ends on floor(128 V_avg / VDD + offset) and the SWAP-high half on floor(128 V_avg / VDD - offset), where V_avg is the averager's output and offset the comparator's, so their sum cancels the offset. DUTY is that sum plus 2, held at 255: one step centres the two floors, and one (DUTY_EDGE) takes back the 0.41 to 0.57 points by which the pad's mean voltage lies below its duty at the VDD/2 crossings, because the driver's rising edge ends in a longer tail than its falling one. DUTY_FLAG is set when DUTY lies below 2 × DUTY_LO or above 2 × DUTY_HI. Both ends belong to the range.

| Timing | REF cycles |
|---|---|
| one bit | DUTY_SETTLE + 2 = 16 |
| one conversion, both SWAP levels | 2 × 7 × 16 = 224 (5.6 µs) |
| DUTY_EN set to the first DUTY update | 16 + 224 = 240 (6.0 µs) |
| DUTY update to update | 224 |

Clearing DUTY_EN, or a reset, ends a conversion at once. DUTY and DUTY_FLAG keep their values (a reset clears them), and no flag is judged from the broken conversion. The averager is always on the pad, so it follows the clock whether or not the monitor is enabled, and its slow pole of about 100 ns settles a new duty within the DUTY_START wait. In OFF the pad rests at a rail, so a reading there is 1 or 255.

The duty bench (`signoff sim signoff/pll.toml duty`) drives the pad driver into 1 pF from sources of 40, 44, 50, 56 and 60 % duty at 720 MHz, measures the pad's duty at its VDD/2 crossings, and finds the code that each SWAP half ends on from decisions of the duty monitor's transistors on the running pad, started from the averager's settled state. The reading is DUTY / 256 by pll_ctrl's rule.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Reading error | pad duty 40, 50 and 60 % (sources), worst of the three | 0.169 (ff_cold) | 0.180 | 0.269 (ss_hot) | points | at most 1.0 | schematic | pll.toml, duty |
| Reading error, mismatch | 10 samples at tt, worst of 40, 50 and 60 % each | 0.132 | | 0.297 | points | at most 1.0 | schematic | pll.toml, duty |
| Flags | range 58 to 70, sources of 44, 50 and 56 % | | 1, 0, 1 | | | 1, 0, 1 | schematic | pll.toml, duty |
| Supply current | enabled, comparator clocked by REF | 20.7 (ss_hot) | 27.4 | 33.2 (ff_cold) | µA | at most 100 | schematic | pll.toml, duty |
| Supply current | disabled, in pll_core's power-down | | 0.0012 | | µA | | schematic | powerdown, build/pd_tt |
| Ripple at the comparator | 560 MHz, 50 %, peak to peak | 0.014 (ss_hot) | 0.023 | 0.041 (ff_cold) | % of VDD | at most 0.1 | schematic | pll.toml, duty |
| DAC settling | half-scale step to a quarter step | 115.7 (ff_cold) | 168.0 | 249.7 (ss_hot) | ns | at most 337.5 | schematic | pll.toml, duty |
| Pad rise / fall time | driver into 1 pF with the monitor, 50 % source | | 118.2 / 83.3 | 138.6 / 110.1 (ss_hot) | ps | at most 150 | schematic | pll.toml, duty |
| Load on CLK_OUT | the averager's first resistor and its route | | 9 | | fF | part of the pad's 1 pF | estimate | spice/duty.spice |
| Area | 128 string units, 127 selectors, comparator and 2.3 pF of MIM, not drawn | | 8000 | | µm² | | estimate | doc/blocks/duty.md |

The figures above are from the clean-clone CI run of 746e990 (pll.toml, duty, and for the disabled current the powerdown bench of build/pd_tt), in which the duty bench took 926 s of CPU with its samples. The reading error lies within half a step (0.39 points) of the averager's mean for any comparator offset that keeps both codes inside 0 to 127, and the rest is the difference between the pad's mean and its crossing duty, which DUTY_EDGE takes back for the driver into 1 pF. A lighter pad reads high by up to 0.39 points. The logic bench runs the conversion against a model of the block with the duty bench's figures (doc/blocks/digital.md).

## Programming

### Start-up

1. Hold rst_n low while VDD comes up, then release it. EN then stays low until START, which the bias needs because its start-up arms only while EN is low.
2. Write DIV with N, unless the reset value of 18 is wanted.
3. Write CTRL = 0x0003 (ENABLE and START).
4. Wait for the locked pin or STATUS bit 4, and watch the fault pin.

CLK_OUT is not gated. It toggles whenever the ring runs, also during the search and in FAULT, so the receiver must qualify it with locked. After a start the band is 0 while V_REG rises to V_MID in BIAS and PRESET, so the output runs at the frequency of band 0 at V_MID for several microseconds. With V_REG at V_MID from a source, band 0 runs at 1034.4 MHz at tt, 726.3 MHz at ss_hot and 1482.6 MHz at ff_cold (bench, blocks bench of the CI run, f_mid_mhz_b0).

### Changing N

A valid DIV write returns any state after BIAS to PRESET on the edge that takes it, and a new search follows. It also clears FAULT_NOBAND, FAULT_NOFB, FAULT_NOLOCK and the count of failed attempts. LOCKED falls at once, and LOST is not set by the write. Rewriting the present N is a valid write, and it restarts the search in the same way. In OFF and BIAS the new N is only stored. In the logic bench of the CI run a relock after a DIV write took 899 to 904 REF cycles (22.5 to 22.6 µs, model). A refused value sets ERR and changes nothing else, so the host should read ERR after each DIV write and clear it by writing STATUS = 0x0100.

### Manual band

With MANUAL set, each pass through PRESET closes the loop in BAND_SET at V_MID without a search, and BAND_FOUND reads BAND_SET. BAND_SET is read at the end of PRESET, so it should be written before START. BAND_SET must be a band that the loop can pull to N × 40 MHz from V_MID. Band 7 cannot at N = 18 at tt, and four failed attempts then end in FAULT_NOLOCK. The band table under Frequency and band coverage gives the band that the search keeps at each corner. In the logic bench of the CI run a MANUAL start in the lock point's band (N = 16, tt) locked after 613 REF cycles (15.3 µs, model).

### Lock and loss of lock

LOCKED follows the lock detector alone, so it shows that each window counts within one count (about 1.6 %) of 64, not that the phase has settled. LOST is set when a lock ends, either by a bad window in LOCKED or by a stalled FB in LOCKED. One bad window returns the state to LOCKING, where four good windows restore LOCKED and four bad ones start a new search. A host that must know whether the clock was disturbed between two reads should read LOST and clear it by writing STATUS = 0x0020.

### Frequency monitor

1. Program the range. A write is refused when it would put MON_LO above MON_HI, so write first the bound that widens the range. From reset, MON_LO and then MON_HI.
2. Clear MON_FLAG by writing STATUS = 0x0200 once the range is set, so that a flag from an earlier range is not read as new.
3. Clear MON_FLAG after the first MON_COUNT update that follows LOCKED, because earlier windows count the acquisition, then read MON_FLAG whenever the frequency must be checked. MON_COUNT = 0 with MON_FLAG set means a stalled handshake. MON_COUNT less 1024 is the frequency error in steps of 1/1024 (about 0.1 %).

A write of STATUS acts on each of these bits that it sets to 1, so a write meant to clear one flag must leave the other two bits at 0.

### Duty monitor

1. Program the range in 1/128 of the period. DUTY_LO = 58 and DUTY_HI = 70 give 45.3 to 54.7 %. A write is refused when it would put DUTY_LO above DUTY_HI, so write first the bound that widens the range.
2. Set DUTY_EN in CTRL together with the bits already set (ENABLE and START keep their meaning, so write CTRL = 0x0009 with the loop running and MANUAL clear).
3. Clear DUTY_FLAG by writing STATUS = 0x0800 after the second DUTY update that follows LOCKED, because earlier readings can hold the acquisition, then read DUTY and DUTY_FLAG whenever the duty must be checked. DUTY / 2.56 is the duty in percent.

### Faults

| Flag | Raised when | State afterwards | What to do |
|---|---|---|---|
| FAULT_NOBAND | no band counts within 16 of 64 at V_MID, or REACH does not reach the target | FAULT, V_REG at V_MID, pump off | check the REF frequency and N, then write DIV to search again. A repeat means the target lies outside the oscillator's range at this condition |
| FAULT_NOFB | the FB handshake stalls for 256 REF cycles (FB stopped) | FAULT, pump off. LOST is set if it happens in LOCKED | check VDD and the FB connection, then write DIV or restart with ENABLE low and then ENABLE and START |
| FAULT_NOLOCK | the fourth lock attempt in a row fails | FAULT, pump off | with MANUAL, choose another BAND_SET or clear MANUAL, then write DIV. Without MANUAL, check the REF frequency and its quality |
| ERR | a DIV write outside 14 to 18, or a MON_LO, MON_HI, DUTY_LO or DUTY_HI write that would invert the range | unchanged | write a valid value, then clear ERR with STATUS = 0x0100 |
| MON_FLAG | a complete window from CLOSE on counts outside MON_LO to MON_HI, or a monitor handshake stalls for 64 REF cycles | unchanged | read MON_COUNT (0 after a stall), LOST and the FAULT flags. With LOCKED still set, the frequency has left the range while the lock detector accepts it. Clear with STATUS = 0x0200 |
| DUTY_FLAG | a complete duty conversion reads outside 2 × DUTY_LO to 2 × DUTY_HI | unchanged | read DUTY. Clear with STATUS = 0x0800 |

FAULT is left only on a valid DIV write or ENABLE low. A new START from OFF also clears the three fault flags. The fault pin carries the three FAULT flags, not ERR, MON_FLAG or DUTY_FLAG.

## Integration

- REF must reach pll_core's REF and pll_ctrl's ref_clk. The outputs of pll_ctrl change on the rising edge of REF, and rst_n low clears them at once.
- FB is counted in pll_ctrl by a counter clocked by FB. The window request crosses to FB and the acknowledge back to REF through two-flop synchronisers, and the count crosses as held data that REF reads only after the handshake. Timing must treat the FB counts into measure_count and monitor_count as held paths (a maximum delay of one REF period) and the synchronisers as clock-domain crossings, as flow/pll_ctrl.sdc does (see pll_ctrl implementation).
- rst_n is released on REF and on FB by separate synchronisers. The FB side leaves reset on the second FB edge after rst_n rises, so it waits for the ring to start.
- CLK_OUT is the driver's output and is sized for the 1 pF pad, of which the duty monitor's averager takes about 9 fF. The duty monitor's reading holds the driver's edge shape into 1 pF (DUTY_EDGE).

## pll_ctrl implementation

pll_ctrl is taken from rtl/pll_ctrl.sv to a routed layout by the stock OpenROAD-flow-scripts on sky130hd (flow/run.sh with flow/config.mk and flow/pll_ctrl.sdc). Synthesis reads the SystemVerilog through slang. Repair runs against both Liberty corners, sky130_fd_sc_hd__ss_100C_1v60 (slow) and sky130_fd_sc_hd__ff_n40C_1v95 (fast), with 0.1 ns of setup and hold margin, after the clock trees are built. The core is placed at 30 % utilisation. After the flow, each corner is timed on its own in a fresh OpenROAD session with its Liberty alone, the final netlist and the SPEF that the flow extracts, with propagated clocks. The flow's own LVS step fails as installed and is not used.

| Clock | Port | Period | Basis |
|---|---|---|---|
| REF | ref_clk | 25 ns | the 40 MHz reference |
| FB | fb | 6.7 ns | 149 MHz, the oscillator's top at ff_cold (about 2085 MHz) over N = 14 |

A derate of 0.95 early and 1.05 late applies to every cell and net. Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries 10 fF. The register port and the outputs to pll_core are timed against REF with 10 ns of the cycle left to the host, and with no hold credit. The exceptions are listed below, and no other path between REF and FB is excepted, so a crossing added without a synchroniser fails timing.

| Paths | Exception |
|---|---|
| from rst_n to its four reset synchroniser flops | max delay 6.7 ns, no hold |
| REF to the *_meta flops of the request synchronisers, FB to the *_meta flops of the acknowledge synchronisers | max delay 6.7 ns without clock latency, no hold |
| FB counts into measure_count, monitor_count and monitor_flag (held data, read after the handshake) | max delay 25 ns without clock latency, no hold |

The flow bench (`signoff sim signoff/pll.toml flow`) runs the flow in a fresh folder and reads its reports. A missing or unreadable report, a slack that is not in ns or is out of range, or a non-zero exit of the flow fails the bench. The figures below are from the flow bench of the CI run, on the routed layout with the flow's extracted parasitics. The cell count holds tap cells and leaves out fill cells.

| Row | Figure | Value | Limit | Source, run |
|---|---|---|---|---|
| | generic cells after yosys synthesis | 2161 | | RTL, pll.toml, logic |
| flow_route | route_violations | 0 | 0 | flow, pll.toml, flow |
| flow_setup_slow | setup_slack_slow_ns | 1.618 ns | at least 0 | flow, pll.toml, flow |
| flow_hold_slow | hold_slack_slow_ns | 0.259 ns | at least 0 | flow, pll.toml, flow |
| flow_setup_fast | setup_slack_fast_ns | 5.080 ns | at least 0 | flow, pll.toml, flow |
| flow_hold_fast | hold_slack_fast_ns | 0.117 ns | at least 0 | flow, pll.toml, flow |
| | cell_count | 3061 | | flow, pll.toml, flow |
| | core_area_um2 | 22037 µm² | | flow, pll.toml, flow |
| | die_area_um2 | 62777.8 µm² (250.6 µm square) | | flow, pll.toml, flow |

The cells take 36.3 % of the core. The flow and its timing took 487 s of wall time and 685 s of CPU in the CI run, against 446 s before the TRIM state's divider and the ICP register added 316 generic cells.

## Plots

| Plot | Content and run |
|---|---|
| [tuning_tt.png](plots/tuning_tt.png) | the frequency of each band at V_LOW, V_MID and V_HIGH at tt, extracted cell, ring bench run build/ext2_ring_tt |
| [lock_tt.png](plots/lock_tt.png), [lock_ss_hot.png](plots/lock_ss_hot.png), [lock_ff_cold.png](plots/lock_ff_cold.png) | V_REG, V_CP, V_REF and the phase error of FB against REF in the transistor loop with the extracted oscillator, from the acquisition through the window in lock to the 200 ps REF phase step and its settling, loop bench of the clean-clone CI run of 6dd5dfa, whose loop circuits are those of 47bcc06, drawn by pll.plots.lock from its raw files |
| [phase_noise_tt.png](plots/phase_noise_tt.png), [phase_noise_ss_hot.png](plots/phase_noise_ss_hot.png), [phase_noise_ff_cold.png](plots/phase_noise_ff_cold.png) | output phase noise of each source, the PFD, divider, level shifter and driver included, at the worst N of the corner, model estimate, blocks bench runs build/jit_CORNER (doc/blocks/noise.md) |
| [pushing_tt.png](plots/pushing_tt.png), [pushing_ss_hot.png](plots/pushing_ss_hot.png), [pushing_ff_cold.png](plots/pushing_ff_cold.png) | frequency at the ring and at the pad against 0.05 times the VDD deviation, 5 MHz ripple, with the whole divider and the present driver, pushing bench run build/push_final (doc/blocks/pushing.md) |
| [vco_layout.png](plots/vco_layout.png) | the drawn oscillator cell, from build/layout/vco.gds |
| [pll_ctrl_layout.png](plots/pll_ctrl_layout.png) | the routed pll_ctrl, from 6_final.gds of `make flow` on the present RTL, drawn by layout/plot.py --routed (doc/blocks/flow.md) |

The plots come from the runs named in the table, which are not part of CI. The tuning and lock plots were made before the present pad driver, so their figures differ from the tables above.

## Verification

The sign-off configurations are `signoff run signoff/pll.toml` and `signoff run signoff/vco.toml`, which .ci/run runs on a clean clone after the unit tests and `make layout`. Each row of the tables above names its bench. Seven planted faults check that the benches catch a typical slip. Each is a patch under tests/faults/ that the sign-off applies to a copy of the project, and the named row must fail on that copy. The product holds no switch for any of them.

| Case | Slip | Patch | Row that catches it | Configuration | CI run |
|---|---|---|---|---|---|
| F1 | the second half of R2 left out of the loop filter, so R2 is 4.0 kΩ | tests/faults/loop_filter_r2_half.patch | margins_bandwidth_max (model, margins bench) | pll.toml | margins_bandwidth_max fails, 3.24, 3.10 and 3.01 MHz at tt, ss_hot and ff_cold |
| F2 | the lower V_REF divider resistor drawn with l=405 in place of l=450, so V_REF sits near 0.474 VDD | tests/faults/vref_divider_short.patch | dr3_vref_ratio_low (bias bench) | pll.toml | dr3_vref_ratio_low fails, V_REF at 0.4737 VDD at every corner |
| F3 | the monitor window one REF cycle too long (1025) | tests/faults/monitor_window_long.patch | monitor_inside (monitor bench) | pll.toml | monitor_inside fails, flag_inside = 1 |
| F4 | one band capacitor unit on n2 left off its switch in layout/vco.tcl | tests/faults/vco_band_unit_open.patch | LVS | vco.toml | LVS fails, with one more MIM capacitor and one more net in the layout than in the schematic |
| F5 | the pump's dump buffer fed from V_CP in place of V_REF | tests/faults/dump_buffer_on_vcp.patch | dr20_dump_offset_low (chargepump bench) | pll.toml | dr20_dump_offset_low fails, the dump node 257 to 347 mV below V_REF |
| F6 | each duty bit decided one REF cycle early, as if one synchroniser flop were left out | tests/faults/duty_early_read.patch | logic_bench (logic bench) | pll.toml | logic_bench fails, failures = 25 |
| F7 | the duty monitor's top string switch drawn at L = 5 µm in place of 0.15 µm | tests/faults/duty_top_switch_long.patch | duty_error (duty bench) | pll.toml | duty_error fails, 2.47, 3.16 and 2.51 points at tt, ss_hot and ff_cold (duty bench on a patched copy of commit c43150d, /work/runs/lead/dutyfault2_CORNER) |

The faults step passed in the CI run for both configurations, 6 of 6 in signoff/pll.toml and 1 of 1 in signoff/vco.toml.

## Crossings

The three sign-off corners leave out some combinations that the specification's ranges allow. Four crossings cover them.

| Crossing | Process | VDD (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot | ff | 1.71 | 105 | low |
| ss_lowrc | ss | 1.71 | 105 | low |
| ff_highrc | ff | 1.89 | -40 | high |

`make crossings` runs the block, pump and pushing benches of benches/crossings.toml at each crossing. That configuration includes signoff/pll.toml, so every bench and row is the sign-off's own, with the oscillator cell from its extracted layout and every other block from its schematic. The runs are outside CI, on the commits that doc/crossings.md lists for each run (c089b47 to 3412586). The pushing runs at ff_hot and ss_lowrc hold the present driver and were run at 5 MHz only. The run at ff_highrc holds the earlier driver. The transistor loop bench was not run at the crossings, and the logic, monitor and flow benches have no transistor corner. The rows judged on mismatch samples at tt are judged at the crossings on the nominal pump, which runs without samples.

| Bench | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| bias | met | met | met | met |
| chargepump | met | met | met | met |
| regulator | dr10_rejection missed | dr10_rejection missed | met | met |
| ring | dr4_band_step missed | dr4_band_span missed | dr4_band_span missed | met |
| blocks (model) | dr1_bandwidth_spread_low and supply_jitter missed | failed | met | met |
| pump, nominal | failed | met | met | met |
| pushing | failed | met at 5 MHz | pushing_pad missed at 5 MHz | met |
| vco_output | failed | no row | no row | no row |
| tspc, pfd, divider, opamp, driver | no row | no row | no row | no row |

A bench marked met ended cleanly with every row that bounds its figures met. A bench marked no row ran cleanly, but no row bounds its figures, and the plan's targets for those blocks are checked under Characteristics not yet met. The misses and the failed runs stand in signoff/pending and are listed there. The stretch row supply_jitter is missed at ss_cold with 128.8 ps peak to peak against 60 ps (model, blocks bench at ss_cold), where the regulator's weak rejection at 5 MHz is the likely cause. A stretch row gates nothing, so it is not among the pending rows.

## Characteristics not yet met

The CI run of 746e990 ends in SIGNOFF PASS for signoff/pll.toml, with 67 of 67 spec items passed and 6 of 6 planted faults caught, and in SIGNOFF PASS for signoff/vco.toml. Every row of the specification and of the project is met at the three corners. The entries below are the plan's block targets, the crossings and the states that are not met or not built yet, every one of them in signoff/pending with its reason.

Three rows that were open before the pump trim are now met: dr1_bandwidth_spread_low (the pump current set by the search, Calibration), spe_mismatch (the PFD's own flops and a dump buffer with a lower offset, doc/attempts/spe_mismatch.md) and model_agreement_acquisition (the model's large-signal path from the loop bench's area run, doc/attempts/model_agreement.md).

### Block targets of the plan

| Entry | Figure | Target | Source |
|---|---|---|---|
| regulator_crossings | V_REG rejects VDD ripple at 5 MHz by 40.4 dB at ss_cold and 39.8 dB at ff_hot (45.4 dB at both passive crossings). At ff_hot the op-amp's gain is 39.5 dB and its V_CP offset in CAL -15.2 mV | 42 dB | schematic, regulator and opamp benches at the crossings |
| regulator_bandwidth | unity gain of the regulation loop is 17.8 MHz at ss_hot (32.3 MHz at tt, 58.2 MHz at ff_cold). 13.0 MHz at ss_cold, 14.4 MHz at ff_hot, 18.8 MHz at ss_lowrc | 20 MHz | schematic, regulator bench |
| regulator_margin | 54.0° of phase margin at ff_cold at light load (54.2° before the op-amp's enable devices). 54.7° at ss_lowrc and ff_highrc before the enable | 55° (the specification's 50° is met) | schematic, regulator bench |
| opamp_noise_share | the op-amp's random jitter (under Jitter and supply sensitivity) exceeds the share at tt and ss_hot, and V_REF adds 0.46 and 0.50 ps there. At ss_cold and ss_lowrc the op-amp gave 9.1 and 7.2 ps in the noise estimate before the edge sources were added | 6 ps | estimate, blocks bench |
| pfd_reset_width | PFD reset pulse 315.5 ps at ss_hot (247.2 ps at tt, blocks bench). 334.6 ps at ss_cold and 323.4 ps at ss_lowrc | about 250 ps | schematic, blocks and pfd benches |
| band_near_ties | the committed band tables put a true tie at tt, N = 14 (bands 3 and 4, 0.03 counts apart), and four more choices within 2.5 counts of a tie (ff_cold N = 15 and 18, ss_hot N = 14 and 17). Either band locks. The model returns both bands where a window count can fall either way (only tt, N = 14 on the committed tables) and judges each figure at the worse. With the pump trim the two bands of the tie give nearly one bandwidth (1.500 MHz in band 3 at T = 30, 1.483 MHz in band 4 at T = 34). A choice rule in pll_ctrl with margin against such ties is not built | | model, on the band tables of the extracted cell |
| icp_r2_spread | the voltage across R_SET falls by 20.2 % at ss_cold (0.828 V against 1.038 V at tt), so I_CP R2 is 20.4 % low there. The model's bandwidth at ss_cold is still 1.52 to 1.81 MHz | 18 % | schematic, bias and chargepump benches at the crossings |
| pump_power | the pump draws 215.8 µA at ff_hot and 232.6 µA at ss_lowrc, because IBUF rises to 14.3 and 16.3 µA there, before the trim. The trim adds about 20 µA at T = 32 (180 µA at tt) and the pump reaches 194 to 234 µA at T = 47 at the three corners. The power row is judged at tt | about 200 µA | schematic, chargepump bench at the corners and crossings |

### Benches that stand in for part of the chip

| Entry | Description |
|---|---|
| bench_divider_load | the pump bench loads CLK with a 22 fF MIM capacitor, the divider's measured clock load, in place of the divider, because with the whole divider its operating point failed in three of the first four tt mismatch samples. The divider's supply current and kickback are not in the pump figures. The pushing bench carries the whole divider (doc/blocks/pump.md) |
| bench_duty_averager | the loop, pushing, supply-ripple, behavioural and blocks (pulse run) benches carry pll_core with the duty monitor disabled as its averager alone, because its 573 transistors would be evaluated at every time step. The averager is the only part on the pad, and the rest draws 1.2 nA with DUTY_EN low, so only the comparator clock's gate load on REF, an ideal source there, is left out |
| duty_resistor_linearity | the kit's res_high_po model has its voltage coefficients commented out, so no bench shows how a nonlinearity of the averager's 65 kΩ, which sees the pad's full swing, would move the duty monitor's reading |

### Crossings missed

| Entry | Figure | Limit | Source |
|---|---|---|---|
| crossings_pushing_pad | the clock at the pad moves 0.0505 %/% at ss_lowrc, 5 MHz and N = 18 on the present driver (0.0459 at ff_hot). The ring's own figure there is 0.0228 %/% | 0.05 %/% | bench, pushing bench at the crossings |
| crossings_ring | largest band step 26.6 % at ss_cold, band span 2.435 at ff_hot and 2.577 at ss_lowrc. The range rows are met. A finer top band step with about 12 % more band capacitance is the next change | 25 % and 2.6 (dr4) | bench, ring bench at the crossings |
| crossings_powerdown | pll_core draws 12.35 µA in OFF at ff_hot, 6.34 µA of it the pad driver's subthreshold leakage and 2.66 µA the op-amp's, and 0.060 µA at ss_cold | 10 µA | schematic and extracted vco, powerdown bench at the crossings (95f24a0) |
| crossings_duty | the pad's rise time with the duty monitor on it is 150.1 ps at ss_cold. Every other duty row is met at ss_cold and ff_hot, with the reading error at most 0.353 points and 0.613 points over ten mismatch samples. The passive crossings were not run | 150 ps | schematic, duty bench at the crossings (doc/blocks/duty.md) |
| crossings_benches | at ss_cold the pump and pushing benches stop because V_CP has not settled in their windows, and the vco_output bench's ring stops with band 7 at V_LOW from a source. At ff_hot the blocks bench stops in its noise runs, where the feedback-path deck's divider, whose flops have no reset (divider_power_down), starts from a count that puts its first FB edges 14 to 22 ns apart (run of 549d456). Its model figures print before that step, with a DR1 spread of -0.87 to +1.79 %. The pushing bench at ff_hot and ss_lowrc ran at 5 MHz only | | |
| opamp_crossings | the op-amp's unity gain is 11.0 MHz at ss_cold and 20.1 to 20.6 MHz at the 105 °C crossings, and its gain 39.5 dB at ff_hot | 50 MHz and 45 dB | schematic, opamp bench at the crossings |

### Sign-off cost and bench coverage

| Entry | Description |
|---|---|
| ci_cpu | the clean-clone CI run of ec187c4 spent 11,028 s of CPU (45 minutes on 8 cores) and that of bf1b16b, on the same design, 9,578 s, against the 10,000 s that DR23 asks for. The total moves by about 15 % with the machine's load, and the duty bench and its planted fault add about 2,300 s. doc/attempts/ci_cpu.md records the attempts |
| pushing_lock_point | the pushing bench runs only the lock point with the larger K_VCO VDD / f. In the run of c64558d, which ran both, the other N gave the larger figure at tt and 5 MHz and at ss_hot and 1 MHz, all below 0.05 %/% (doc/blocks/pushing.md) |

### States not yet defined

| Entry | Case |
|---|---|
| divider_power_down | in OFF the divider's TSPC flops hold QB on a dynamic node. At ff_cold the simulator's default gmin rests it at 1.35 V and the flops draw 4.71 of the core's 4.72 µA (6 nA with gmin at 1e-15 S), and the divider's count at start-up is not set. A reset of the flops while EN is low is not built |
