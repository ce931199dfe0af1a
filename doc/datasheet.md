# humming-rail datasheet

humming-rail is an integer-N clock PLL for the forwarded clock of a die-to-die link on SKY130. It multiplies a 40 MHz reference by N = 14 to 18 and drives the link's clock pad. The ring oscillator runs on a regulated supply V_REG, and the op-amp that regulates V_REG is also the integrator of the loop filter, which sits between the pump output V_CP and V_REG. The op-amp therefore holds V_CP at V_REF at every corner and frequency, and pump charge into V_CP lowers the frequency, so UP and DN are crossed at the pump. The technique follows "A 990-µW 1.6-GHz PLL Based on a Novel Supply-Regulated Active-Loop-Filter VCO" (Choi et al., IEEE TCAS-II, 2013), section II.

The IP has two parts. pll_core (spice/pll_core.spice) is the analog top and holds all analog blocks as transistors. pll_ctrl (rtl/pll_ctrl.sv) is synthesisable logic clocked by REF that brings the loop up, searches the band, watches lock and frequency, and holds the registers.

## Features

- Output from 560 to 720 MHz in 40 MHz steps (N × 40 MHz), from a single 1.8 V supply
- Supply-regulated three-stage ring with a 3-bit band trim, and an active loop filter around the regulator's op-amp
- Automatic band search with end-band presets, or a band set by register
- Lock and loss-of-lock detector with a sticky LOST flag, and fault flags for a missing band, a stopped FB and a failed lock
- Frequency monitor over 1024 reference cycles with a programmed range and a sticky flag
- Inverter-chain driver for a 1 pF pad
- Synchronous 16-bit register port clocked by REF

## Block diagram

```
               address[2:0], write_data[15:0], write   read_data[15:0]
                                  |                          ^
                                  v                          |
  rst_n ------------>+-------------------------------------------------+
                     | pll_ctrl: sequencer, band search, lock          |---> locked
  REF ----+--------->| detector, frequency monitor, registers          |---> fault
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
```

The pump's sources are steered either to V_CP or to a dump node that a unity-gain buffer in the pump holds at V_CP, so no pump current reaches the V_REF net. The filter holds R1 = 2 kΩ, C1 = 4 pF, R2 = 2 kΩ and C2 = 200 pF of res_high_po and cap_mim_m3_1, and I_CP is 4 × IREF (40 µA at tt) for every N. While CAL is high the regulator holds V_REG at a preset fraction of VDD chosen by P1 P0, and pll_ctrl keeps PUMP_EN low, so the pump dumps both currents. The oscillator cell (vco) holds the ring, its band capacitors and switches, and the level shifter. It is the only drawn block (layout/vco.tcl). Every other block is a schematic with junction areas and estimated wire loads.

## Pins

### IP pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | analog supply | 1.8 V rail of pll_core, which also feeds the ring through the pass device |
| VSS | supply | analog supply | ground, substrate and resistor body |
| REF | input | REF | 40 MHz reference, to pll_core's REF and pll_ctrl's ref_clk |
| rst_n | input | asynchronous | pll_ctrl reset, active low, released through synchronisers on REF and on FB |
| address[2:0] | input | REF | register address |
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
| en | EN | REF | bias enable. Low powers the bias down and arms its start-up |
| fast | FAST | REF | with EN high, bypasses the V_REF filter (state BIAS only) |
| cal | CAL | REF | regulator preset mode, V_REG held at the preset that P1 P0 select |
| p1, p0 | P1, P0 | REF | preset: 00 V_MID (0.65 VDD), 01 V_LOW (0.47 VDD), 10 V_HIGH (0.80 VDD). 11 is never driven |
| pump_en | PUMP_EN | REF | PFD enable. Low holds both PFD flops in reset, so the pump dumps both currents |
| band[2:0] | B2..B0 | REF | band code, B0 the LSB. A higher code switches in more capacitance and runs slower |
| div[4:0] | N4..N0 | REF, static | divide ratio in binary, 14 to 18, N0 the LSB |
| fb | FB | FB | divided clock, one rising edge every N output cycles, to the PFD and to pll_ctrl |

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

The figures are taken at three corners. The crossings that the specification's ranges also allow (ss at -40 °C, ff at 105 °C and 1.71 V) are described under Characteristics not yet met.

| Corner | Process | VDD (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 25 | typical |
| ss_hot | ss | 1.71 | 105 | high |
| ff_cold | ff | 1.89 | -40 | low |

## Electrical characteristics

The figures in this section come from the clean-clone CI run of commit c089b47 unless its row says otherwise. The Run column names the configuration, `signoff run signoff/pll.toml` (pll.toml) or `signoff run signoff/vco.toml` (vco.toml), and the bench of that run. Typ is the tt figure, and Min and Max name the corner or mismatch sample where they occur. Note that signoff's table of a configuration of kind models labels every row "on the schematic". The notes of the same run list the blocks simulated from their SPICE netlists, and vco is not among them.

| Source | What was simulated |
|---|---|
| loop | the transistor loop with the extracted oscillator, that is pll_core with the oscillator cell from its extracted layout (capacitance only) and the other blocks from their schematics |
| bench | a block bench of the extracted oscillator cell with its schematic neighbours as in pll_core |
| layout | the drawn oscillator cell alone, from its layout and its extracted netlist |
| model | the sampled loop model (pll/model.py) on block figures measured in the same run, with the extracted oscillator and schematic blocks |
| estimate | a model estimate from .noise and the ring's impulse sensitivity, shaped by the loop model. It is not a noisy transient |
| schematic | schematic blocks only |

### Frequency and band coverage

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Output frequency in lock | N = 18 | 719.994 (ss_hot) | 719.999 | 719.999 (ff_cold) | MHz | | loop | pll.toml, loop |
| Lowest frequency covered | band 7 at V_LOW | 99.2 (ss_hot) | 149.4 | 236.4 (ff_cold) | MHz | at most 560 | bench | pll.toml, ring |
| Highest frequency covered | band 0 at V_HIGH | 1066.2 (ss_hot) | 1493.2 | 2085.0 (ff_cold) | MHz | at least 720 | bench | pll.toml, ring |
| Least overlap of adjacent bands | V_LOW to V_HIGH | 271.4 (ss_hot) | 394.9 | 573.2 (ff_cold) | MHz | at least 15 | bench | pll.toml, ring |
| Fastest band of the cell alone | band 0, V_REG = 0.80 VDD from a source, loaded as in pll_core | 1054.3 (ss_hot) | 1491.0 | 2084.3 (ff_cold) | MHz | at least 720 | layout | vco.toml, vco |

The ring bench supplies the cell through the regulator at each preset level. Each N falls in a band at a V_REG between V_LOW and V_HIGH. The controller keeps the bands below in the logic bench of the same run (model, on the committed band tables of the extracted cell, pll.toml, logic). At tt and N = 14 bands 3 and 4 lie within 0.03 counts of a tie, and either can be kept.

| N | tt band, V_REG (V) | ss_hot band, V_REG (V) | ff_cold band, V_REG (V) |
|---|---|---|---|
| 14 | 3, 1.130 | 1, 1.069 | 7, 1.222 |
| 15 | 3, 1.166 | 1, 1.105 | 6, 1.207 |
| 16 | 3, 1.202 | 1, 1.141 | 6, 1.245 |
| 17 | 2, 1.145 | 0, 1.075 | 5, 1.218 |
| 18 | 2, 1.176 | 0, 1.106 | 5, 1.252 |

### Lock and in-lock figures

The transistor loop runs at N = 18 from the preset band at V_MID with 2 ns of initial phase error, for the model's settling time at that corner plus a 40-cycle window. It is locked when each of the 40 REF edges of that window has one FB edge, with the phase error within 20 ps peak to peak and a mean of at most 100 ps. The in-lock figures come only from a run that locked.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Transistor loop locked | N = 18 | 1 (all corners) | 1 | 1 | | 1 at each corner | loop | pll.toml, loop |
| Lock time from the preset band | worst over N, start level and closing phase | 3.53 (tt) | 3.53 | 4.10 (ss_hot) | µs | at most 10 (stretch) | model | pll.toml, blocks |
| Static phase error, magnitude | N = 18, in lock | 4.2 (ff_cold) | 9.0 | 33.8 (ss_hot) | ps | at most 100 | loop | pll.toml, loop |
| V_CP - V_REF | N = 18, in lock | 2.88 (tt) | 2.88 | 3.83 (ss_hot) | mV | at most 60 | loop | pll.toml, loop |
| V_CP - V_REF | N = 14, pump and regulator in lock, 10 mismatch samples at tt | 1.54 (sample 1) | | 11.6 (sample 6) | mV | at most 60 | bench | pll.toml, pump |
| Pump UP/DN mismatch | 10 mismatch samples at tt | 0.04 (sample 7) | | 2.77 (sample 8) | % | at most 5 (plan) | bench | pll.toml, pump |
| Static phase error from pump and PFD mismatch | 10 mismatch samples at tt | 0.07 (sample 7) | | 16.75 (sample 4) | ps | at most 15 (plan), not met | bench | pll.toml, pump |
| Reference spur | 40 MHz offset, N = 18 | -71.2 (ss_hot) | -62.3 | -62.3 (tt) | dBc | at most -35 | loop | pll.toml, loop |

FB leads REF in lock at all three corners (signed static phase error -9.0, -33.8 and -4.2 ps at tt, ss_hot and ff_cold).

### Jitter and supply sensitivity

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Random jitter [[update: random jitter with the PFD, divider, level shifter and driver noise added]] | 10 kHz to 20 MHz, worst N of the corner | 5.43 (ff_cold) | 7.20 | 9.22 (ss_hot) | ps rms | at most 15 | estimate | pll.toml, blocks |
| Phase noise [[update: phase noise with the PFD, divider, level shifter and driver noise added]] | 1 MHz offset, worst N of the corner | -99.4 (ff_cold) | -96.4 | -96.3 (ss_hot) | dBc/Hz | | estimate | pll.toml, blocks |
| Supply jitter | 20 mV sinusoid on VDD from 100 kHz to 10 MHz, worst | 27.2 (tt) | 27.2 | 41.7 (ss_hot) | ps p-p | at most 60 (stretch) | model | pll.toml, blocks |
| Supply pushing at the ring [[update: pushing at the ring with the whole divider in the pushing bench]] | 1 % VDD ripple at 0.1, 1 and 5 MHz, loop opened at the pump, worst of N = 14 and 18 | 0.0107 (ff_cold) | 0.0143 | 0.0187 (ss_hot, 5 MHz) | %/% | at most 0.05 | bench | pll.toml, pushing |
| Supply pushing at the pad [[update: pushing at the pad with the whole divider in the pushing bench]] | as above, at CLK_OUT | 0.0272 (ff_cold) | 0.0401 | 0.0532 (ss_hot, 5 MHz) | %/% | at most 0.05 (project), not met | bench | pll.toml, pushing |

The random jitter and phase noise include the ring, the op-amp, V_REF, the rest of the regulator, the filter resistors, the pump and IREF. The PFD, divider, level shifter and driver are not yet in the estimate. The op-amp is the largest source (6.3, 8.0 and 4.7 ps at tt, ss_hot and ff_cold, same run). The pushing bench loads CLK with a fixed 21.3 fF in place of the divider.

### Loop dynamics

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Phase margin | least over N = 14 to 18 | 55.5 (ff_cold) | 60.0 | 63.1 (ss_hot) | ° | at least 50 | model | pll.toml, blocks |
| Closed-loop bandwidth | over N = 14 to 18 | 1.318 (ss_hot) | 1.406 to 1.529 | 1.590 (ff_cold) | MHz | 0.8 to 2.5 | model | pll.toml, blocks |
| Bandwidth at N = 18 against N = 14 | band the controller selects | -9.7 (ss_hot) | +3.4 | +3.4 (tt) | % | within ±5 (DR1), not met | model | pll.toml, blocks |
| Closed-loop peaking | greatest over N | 1.89 (ss_hot) | 2.23 | 2.71 (ff_cold) | dB | | model | pll.toml, blocks |

The margins include half a reference period of sampling delay.

### Power, output and area

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Power | pll_core from VDD, N = 18 in lock, driver into 1 pF | 5.65 (ss_hot) | 6.99 | 8.95 (ff_cold) | mW | at most 16 at tt | loop | pll.toml, loop |
| CLK_OUT rise time, 10 to 90 % | driver alone, 720 MHz from 50 Ω with 100 ps edges, 1 pF | 92.1 (ff_cold) | 110.9 | 131.2 (ss_hot) | ps | | schematic | driver bench, doc/blocks/vco.md |
| CLK_OUT fall time, 90 to 10 % | as above | 68.7 (ff_cold) | 94.9 | 121.6 (ss_hot) | ps | | schematic | driver bench, doc/blocks/vco.md |
| Area of the oscillator cell | 114.0 × 76.35 µm | | 8703.9 | | µm² | | layout | vco.toml, vco.area_um2 |

The power row is judged at tt only, and the loop bench printed the ss_hot and ff_cold figures from the same runs. The figure holds neither pll_ctrl nor the sources of REF and the control inputs, and the power of pll_ctrl was not measured. The driver rows are not from the CI run. The duty cycle at the pad was not measured. Only the oscillator cell is drawn, so no area is given for the rest of pll_core.

## Start-up sequence

pll_ctrl leaves OFF only when ENABLE and START are both set, and reset clears both. One REF cycle is 25 ns.

| State | Code | EN | FAST | CAL | P1 P0 | PUMP_EN | Duration (REF cycles) | Duration (µs) | Next |
|---|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 00 | 0 | until ENABLE and START | | BIAS |
| BIAS | 1 | 1 | 1 | 1 | 00 | 0 | 64 | 1.6 | PRESET, FAST falls |
| PRESET | 2 | 1 | 0 | 1 | 00 | 0 | 256 | 6.4 | SEARCH, or CLOSE in BAND_SET when MANUAL is set |
| SEARCH | 3 | 1 | 0 | 1 | 00 | 0 | four windows of about 88 (16 + 2 + 64 + about 6) | about 8.8 | CLOSE, REACH or FAULT |
| REACH | 4 | 1 | 0 | 1 | 10 or 01 | 0 | about 328 (256 + 2 + 64 + about 6) | about 8.2 | CLOSE or FAULT |
| CLOSE | 5 | 1 | 0 | 0 | held | 0 | 1 | 0.025 | LOCKING |
| LOCKING | 6 | 1 | 0 | 0 | held | 1 | at least 4 windows of about 72 | at least 7.2 | LOCKED, PRESET or FAULT |
| LOCKED | 7 | 1 | 0 | 0 | held | 1 | | | LOCKING on a bad window, FAULT when FB stalls |
| FAULT | 8 | 1 | 0 | 1 | 00 | 0 | until a valid DIV write or ENABLE low | | PRESET or OFF |

ENABLE low returns any state to OFF on the next cycle, with all control outputs low and the band at 0. An unused state code falls into FAULT.

The band search is a successive approximation over B2..B0 with V_REG at V_MID. Each step sets a trial band, waits 16 cycles and counts FB over a 64-cycle window. A count of 64 or more keeps the trial bit. A fourth window counts the final band c, and the controller keeps c + 1 instead when its count lies strictly nearer 64. The kept count must lie within 16 of 64, or the search ends in FAULT with FAULT_NOBAND. REACH is taken only at the end bands, when band 0 still counts 62 or less (preset V_HIGH) or band 7 still counts 66 or more (preset V_LOW). REACH then closes the loop if the window reaches 64 from that side, and raises FAULT_NOBAND if it does not.

In the logic bench of the CI run (model, pll.toml, logic), START to LOCKED took 962 to 970 REF cycles (24.05 to 24.25 µs) in the cases without REACH, at each N and corner, and 1369 cycles (34.2 µs) in the cases that go through REACH. The loop needs longer to settle from a REACH preset, because the band starts further from the target there.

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

## Registers

The port is synchronous to REF and has no synchroniser, so the host must drive it from the REF domain. A write takes effect on the REF edge that samples write high, and read_data shows the register at address one REF cycle later. Bits not listed read 0, and address 7 reads 0.

| Address | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | ENABLE | read, write | 0 | low returns the sequence to OFF |
| 0 | CTRL | 1 | START | read, write | 0 | with ENABLE, starts the sequence from OFF. Reads 0 once BIAS is entered |
| 0 | CTRL | 2 | MANUAL | read, write | 0 | skip the search and close the loop in BAND_SET |
| 1 | DIV | 4:0 | N | read, write | 18 | divide ratio, 14 to 18 |
| 2 | BAND | 2:0 | BAND_SET | read, write | 0 | band used when MANUAL is set |
| 2 | BAND | 6:4 | BAND_FOUND | read | 0 | band in use after the search, REACH or a MANUAL start |
| 3 | STATUS | 3:0 | STATE | read | 0 | state code (see Start-up sequence) |
| 3 | STATUS | 4 | LOCKED | read | 0 | state LOCKED |
| 3 | STATUS | 5 | LOST | read, write 1 to clear | 0 | a lock has ended, sticky |
| 3 | STATUS | 6 | FAULT_NOBAND | read | 0 | no band reaches the target |
| 3 | STATUS | 7 | FAULT_NOFB | read | 0 | the FB handshake stalled |
| 3 | STATUS | 8 | ERR | read, write 1 to clear | 0 | a register write was refused |
| 3 | STATUS | 9 | MON_FLAG | read, write 1 to clear | 0 | a monitor window fell outside MON_LO to MON_HI, sticky |
| 3 | STATUS | 10 | FAULT_NOLOCK | read | 0 | the fourth lock attempt failed |
| 4 | MON_LO | 15:0 | MON_LO | read, write | 0x0000 | lowest count inside the range |
| 5 | MON_HI | 15:0 | MON_HI | read, write | 0xFFFF | highest count inside the range |
| 6 | MON_COUNT | 15:0 | MON_COUNT | read | 0 | FB count of the last complete monitor window |

A DIV write outside 14 to 18 is refused, and the whole 16-bit word is compared, so 0x8010 is refused as well. The old N is kept, ERR is set and the sequence goes on undisturbed. A write of MON_LO above MON_HI, or of MON_HI below MON_LO, is refused in the same way. Writing STATUS acts only on bits 5, 8 and 9, where a 1 clears the flag. In the RTL of commit c089b47 the monitor is not yet built, so addresses 4 to 6 and MON_FLAG read 0 there [[update: monitor registers in rtl/pll_ctrl.sv]].

## Frequency monitor

The monitor counts FB over windows of 1024 REF cycles (25.6 µs), back to back while the state is LOCKED. A window that does not both start and end in LOCKED is dropped, so MON_COUNT and MON_FLAG never see an acquisition. FB is the divided clock, so a locked loop counts 1024 at every N, and one count is about 0.1 % of frequency. This is finer than the lock detector, which accepts 63 to 65 counts in 64 (about 1.6 %).

At the end of each complete window the count is written to MON_COUNT, and MON_FLAG is set when the count lies below MON_LO or above MON_HI. Both ends belong to the range. MON_FLAG is sticky until STATUS is written with bit 9 set. The reset range of 0 to 0xFFFF never flags. A range of ±0.5 % is MON_LO = 1019 and MON_HI = 1029.

The monitor bench must show the flag with FB 1 % above and 1 % below the range and no flag inside it. Those rows were not measured in the CI run of commit c089b47 [[update: frequency monitor bench figures]].

## Programming

### Start-up

1. Hold rst_n low while VDD comes up, then release it. EN then stays low until START, which the bias needs because its start-up arms only while EN is low.
2. Write DIV with N, unless the reset value of 18 is wanted.
3. Write CTRL = 0x0003 (ENABLE and START).
4. Wait for the locked pin or STATUS bit 4, and watch the fault pin.

CLK_OUT is not gated. It toggles whenever the ring runs, also during the search and in FAULT, so the receiver must qualify it with locked. After a start the band is 0 while V_REG rises to V_MID in BIAS and PRESET, so the output runs at the frequency of band 0 at V_MID for several microseconds. On the extracted cell that is 1033.5 MHz at tt, 727.2 MHz at ss_hot and 1479.5 MHz at ff_cold (bench, ring bench runs build/ext2_ring_CORNER in doc/blocks/vco.md, not the CI run).

### Changing N

A valid DIV write returns any state after BIAS to PRESET on the edge that takes it, and a new search follows. It also clears FAULT_NOBAND, FAULT_NOFB, FAULT_NOLOCK and the count of failed attempts. LOCKED falls at once, and LOST is not set by the write. Rewriting the present N is a valid write, and it restarts the search in the same way. In OFF and BIAS the new N is only stored. In the logic bench of the CI run a relock after a DIV write took 899 to 904 REF cycles (22.5 to 22.6 µs, model). A refused value sets ERR and changes nothing else, so the host should read ERR after each DIV write and clear it by writing STATUS = 0x0100.

### Manual band

With MANUAL set, each pass through PRESET closes the loop in BAND_SET at V_MID without a search, and BAND_FOUND reads BAND_SET. BAND_SET is read at the end of PRESET, so it should be written before START. BAND_SET must be a band that the loop can pull to N × 40 MHz from V_MID. Band 7 cannot at N = 18 at tt, and four failed attempts then end in FAULT_NOLOCK. The band table under Frequency and band coverage gives the band that the search keeps at each corner. In the logic bench of the CI run a MANUAL start in the lock point's band (N = 16, tt) locked after 613 REF cycles (15.3 µs, model).

### Lock and loss of lock

LOCKED follows the lock detector alone, so it shows that each window counts within one count (about 1.6 %) of 64, not that the phase has settled. LOST is set when a lock ends, either by a bad window in LOCKED or by a stalled FB in LOCKED. One bad window returns the state to LOCKING, where four good windows restore LOCKED and four bad ones start a new search. A host that must know whether the clock was disturbed between two reads should read LOST and clear it by writing STATUS = 0x0020.

### Frequency monitor

1. Program the range. A write is refused when it would put MON_LO above MON_HI, so write first the bound that widens the range. From reset, MON_LO and then MON_HI.
2. Clear MON_FLAG by writing STATUS = 0x0200 once the range is set, so that a flag from an earlier range is not read as new.
3. After at least one complete window in LOCKED, read MON_COUNT, and read MON_FLAG whenever the frequency must be checked. MON_COUNT less 1024 is the frequency error in steps of 1/1024 (about 0.1 %).

A write of STATUS acts on each of these bits that it sets to 1, so a write meant to clear one flag must leave the other two bits at 0.

### Faults

| Flag | Raised when | State afterwards | What to do |
|---|---|---|---|
| FAULT_NOBAND | no band counts within 16 of 64 at V_MID, or REACH does not reach the target | FAULT, V_REG at V_MID, pump off | check the REF frequency and N, then write DIV to search again. A repeat means the target lies outside the oscillator's range at this condition |
| FAULT_NOFB | the FB handshake stalls for 256 REF cycles (FB stopped) | FAULT, pump off. LOST is set if it happens in LOCKED | check VDD and the FB connection, then write DIV or restart with ENABLE low and then ENABLE and START |
| FAULT_NOLOCK | the fourth lock attempt in a row fails | FAULT, pump off | with MANUAL, choose another BAND_SET or clear MANUAL, then write DIV. Without MANUAL, check the REF frequency and its quality |
| ERR | a DIV write outside 14 to 18, or a MON_LO or MON_HI write that would invert the range | unchanged | write a valid value, then clear ERR with STATUS = 0x0100 |
| MON_FLAG | a complete window in LOCKED counts outside MON_LO to MON_HI | unchanged | read MON_COUNT and LOST. The frequency has left the range while the lock detector still accepts it. Clear with STATUS = 0x0200 |

FAULT is left only on a valid DIV write or ENABLE low. A new START from OFF also clears the three fault flags. The fault pin carries the three FAULT flags, not ERR or MON_FLAG.

## Integration

- REF must reach pll_core's REF and pll_ctrl's ref_clk. The outputs of pll_ctrl change on the rising edge of REF, and rst_n low clears them at once.
- FB is counted in pll_ctrl by a counter clocked by FB. The window request crosses to FB and the acknowledge back to REF through two-flop synchronisers, and the count crosses as held data that REF reads only after the handshake. The flow must treat fb_count into measure_count as a held path (a false path or a maximum delay of one REF period) and the synchronisers as clock-domain crossings.
- rst_n is released on REF and on FB by separate synchronisers. The FB side leaves reset on the second FB edge after rst_n rises, so it waits for the ring to start.
- CLK_OUT is the driver's output and is sized for the 1 pF pad alone.
- pll_ctrl is to be routed by the stock OpenROAD flow on sky130hd, with no negative slack at the slow and fast corners and a 5 % derate. The results of that flow are not yet available.

| pll_ctrl implementation | Figure | Source, run |
|---|---|---|
| Generic cells after yosys synthesis | 786 | RTL, pll.toml, logic |
| Standard cells, area, route violations | not measured [[update: OpenROAD flow results for pll_ctrl, cell count and area]] | |
| Setup and hold slack, slow and fast corners, 5 % derate | not measured [[update: OpenROAD flow slacks for pll_ctrl]] | |

## Plots

| Plot | Content and run |
|---|---|
| [tuning_tt.png](plots/tuning_tt.png) | the frequency of each band at V_LOW, V_MID and V_HIGH at tt, extracted cell, ring bench run build/ext2_ring_tt |
| [lock_tt.png](plots/lock_tt.png), [lock_ss_hot.png](plots/lock_ss_hot.png), [lock_ff_cold.png](plots/lock_ff_cold.png) | V_REG, V_CP, V_REF and the phase error of FB against REF in the transistor loop with the extracted oscillator, loop bench runs build/ext3_loop_CORNER |
| [phase_noise_tt.png](plots/phase_noise_tt.png), [phase_noise_ss_hot.png](plots/phase_noise_ss_hot.png), [phase_noise_ff_cold.png](plots/phase_noise_ff_cold.png) | output phase noise of each source at the worst N of the corner, model estimate, blocks bench of the clean-clone CI run recorded in doc/blocks/noise.md |
| [pushing_tt.png](plots/pushing_tt.png), [pushing_ss_hot.png](plots/pushing_ss_hot.png), [pushing_ff_cold.png](plots/pushing_ff_cold.png) | frequency at the ring and at the pad against 0.05 times the VDD deviation, 5 MHz ripple, pushing bench of the clean-clone CI run recorded in doc/blocks/pushing.md |
| [vco_layout.png](plots/vco_layout.png) | the drawn oscillator cell, from build/layout/vco.gds |
| [pll_ctrl_layout.png](plots/pll_ctrl_layout.png) | the routed pll_ctrl [[update: routed pll_ctrl plot from the OpenROAD flow]] |

## Characteristics not yet met

The CI run of commit c089b47 ends in SIGNOFF OPEN for signoff/pll.toml and SIGNOFF PASS for signoff/vco.toml. The rows below fail in that run and stand in signoff/pending with their reasons. Each figure is that run's worst.

| Row | Figure | Limit | Source | Reason |
|---|---|---|---|---|
| pushing_pad | 0.0532 %/% at ss_hot and 5 MHz, N = 14 (0.0513 at N = 18) | at most 0.05 (project) | bench | the level shifter and driver on raw VDD add their delay modulation to the ring's 0.0187 %/% [[update: pushing_pad with the whole divider in the pushing bench]] |
| spe_mismatch | 16.75 ps in sample 4 (3 of 10 samples above the limit) | at most 15 (plan) | bench | the PFD's UP/DN width difference under mismatch, mostly from the tspc_dff flops, after three recorded attempts (doc/attempts/spe_mismatch.md) |
| dr1_bandwidth_spread_low | -9.7 % at ss_hot (1.341 against 1.485 MHz) | at least -5 (DR1) | model | N = 14 locks in band 1 and N = 18 in band 0, where K_VCO / f is lower. Finer band steps are the remedy |
| model_agreement | 27.7 % at ss_hot (4.2 % at tt, 9.3 % at ff_cold) | at most 20 | model against loop | the short acquisition at ss_hot is set by the first comparisons and by the loop's static phase error, which the model does not hold, after three recorded attempts (doc/attempts/model_agreement.md) |
| monitor_above, monitor_below, monitor_inside | not measured | flag at 1 % above and below, none inside | RTL | the monitor and its bench were not built at commit c089b47 [[update: frequency monitor bench figures]] |
| flow_route, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | not measured | no violation, no negative slack | flow | the OpenROAD flow script for pll_ctrl was not built at commit c089b47 [[update: OpenROAD flow results for pll_ctrl]] |

The rows are judged at tt, ss_hot and ff_cold only. At the crossings, which were run once outside CI, the ring bench on the extracted cell holds the range rows at ss and -40 °C and at ff, 105 °C and 1.71 V, but the largest band step reaches 26.6 % at ss and -40 °C and the band span falls to 2.44 at ff, 105 °C and 1.71 V, against the plan's 25 % and 2.6 (runs build/ext_ring_ss_cold2 and build/ext_ring_ff_hot, doc/blocks/vco.md). The regulator rejects VDD ripple by 40.4 dB at 5 MHz at ss and -40 °C and by 39.8 dB at ff, 105 °C and 1.71 V, against the plan's 42 dB, and at the latter V_MID sits 1.7 % low (schematic, regulator bench, doc/blocks/regulator.md). The loop, pump and pushing benches were not run at the crossings [[update: crossing runs of every block bench, doc/crossings.md]].

The planted faults of the circuits and of the logic are not written yet, so only the oscillator cell's layout fault (one band capacitor unit left open, caught by LVS) is checked.
