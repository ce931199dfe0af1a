# TSPC flop, PFD, divider and controller

## TSPC flop

tspc_dff is a rising-edge true single-phase clock flop with an active-low asynchronous reset. The input stage (front) follows the complement of D while CLK is low. The precharge stage (middle) is pulled high while CLK is low and evaluates the complement of front while CLK is high. The output stage drives QB, and an inverter gives Q.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V rail and ground |
| CLK | input | clock, rising edge active |
| D | input | data |
| Q, QB | output | true and complement outputs, QB is dynamic while CLK is low |
| RN | input | low forces Q = 0 and QB = 1 |

RN acts in three places. A pfet lifts front and an nfet cuts its pull-down, so middle discharges on the next high clock and stays low after RN is released. The edge that occurs during reset is therefore ignored, and the flop restarts on the first rising edge after release. A pfet on QB and an nfet at the foot of the output stack set QB high within one stage of RN, whatever the clock level, which the PFD needs when the leading input is already low at reset time.

When D is low across a rising edge, QB dips for a moment while middle discharges. The output stack is kept narrower than the middle stack (1.0 µm in a stack of three against 1.5 µm in a stack of two), which keeps the dip above 1.14 V at every corner and crossing and the bump on Q below 40 mV.

## PFD

pfd holds two pfd_dff with D tied to VDD, clocked by REF and FB. pfd_dff is tspc_dff with its output stack, the reset pfet on QB and the output inverter at twice the width, so that the short-channel devices that time both edges of each pulse have about half the threshold spread. Each Q feeds two paths of equal input load, whose first two stages are at twice the width of the first design for the same reason (attempts 4 and 5 of doc/attempts/spe_mismatch.md). The divider keeps tspc_dff. UP is Q through an inverter, a pass gate and a driver, and UPB is Q through three inverters, so the crossings of UPB and UP lie within 12 ps of each other at the three corners and within 20 ps at ss, -40 °C. DN and DNB mirror them.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V rail and ground |
| REF, FB | input | reference and divided clocks, rising edges compared |
| EN | input | high for normal operation, low holds both flops in reset |
| UP, UPB | output | REF leads, and its complement |
| DN, DNB | output | FB leads, and its complement |

The reset gate is an AOI21 of the two flop outputs and the inverse of EN, followed by an inverter and a strong driver on the shared RN net. The nfet stack of the gate is repeated in mirrored order, so REF and FB see the same load and either arrival order gives the same reset delay. The reset is taken from the flop outputs, so the pulse width is the delay of that loop and the output buffers only shift both edges. The width at zero phase offset is 245 ps at tt. Both outputs reach the rail at every corner, so there is no dead zone.

## Divider

The divider counts N = 4P + S CLK cycles per FB cycle, with P = 3 or 4 and S = 0 to 3. The 4/5 prescaler is three tspc_dff in a shift chain, with next state not (second or (third and swallow)). It divides by 5 when swallow is high at the edge that ends state 001, and by 4 otherwise. Every one of its eight states enters the cycle within three clocks for either value of swallow, so no reset is needed.

The first prescaler output, buffered, clocks a two-flop program counter (first, second). Its next state is first = not (second or (first and not N4)) and second = first, so it cycles through 10, 11, 01, 00 when N4 is high (P = 4) and through 10, 01, 00 when N4 is low (P = 3). Its fourth state (11 with P = 3) returns to the cycle within one count. Swallow is N1 and not second, or N0 and second and not first, which is high for exactly S of the P counter states. The counter state changes right after the prescaler's first output rises, and swallow is sampled four CLK cycles later, so the static gates have more than 3 ns at 960 MHz.

FB is the counter's first bit through two inverters, so its rising edge follows one fixed CLK edge in every cycle. N2 and N3 are not decoded, because N4, N1 and N0 alone set every legal N from 14 to 18. Another value on N4..N0 gives some ratio from 12 to 19 but never locks up.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V rail and ground |
| CLK | input | VDD-level clock from the level shifter, 450 to 960 MHz |
| N0 .. N4 | input | divide ratio, binary, N0 the LSB, 14 to 18 |
| FB | output | divided clock, one rising edge every N CLK rising edges |

## Measured figures

All figures are from the schematic with junction areas and estimated wire loads, run from the project's root with `signoff sim signoff/pll.toml BENCH --corner CORNER`. The crossings add `--at temp=...` to the named corner.

### tspc (toggle flop, QB fed back to D)

| Figure | tt | ss_hot | ff_cold | ff_cold at 105 °C | ss_hot at -40 °C |
|---|---|---|---|---|---|
| f_out_mhz at 1.2 GHz clock | 600.02 | 600.02 | 600.02 | 600.02 | 600.02 |
| clk_to_q_ps (worse edge) | 129.9 | 167.1 | 103.1 | 109.4 | 163.4 |
| clk_to_q_rise_ps | 113.0 | 150.2 | 87.6 | 96.5 | 138.0 |
| slow_f_out_mhz at 40 MHz clock | 19.999 | 19.999 | 19.997 | 20.000 | 19.994 |
| slow_qb_high_min_v after 12.4 ns low clock | 1.789 | 1.699 | 1.880 | 1.881 | 1.699 |
| hold_qb_dip_v, D held low | 1.227 | 1.196 | 1.239 | 1.324 | 1.150 |
| hold_q_bump_v, D held low | 0.016 | 0.015 | 0.018 | 0.035 | 0.011 |
| reset_q_max_v while RN low | 0.004 | 0.005 | 0.004 | 0.006 | 0.004 |
| reset_restart_ns (first edge after release at 60.1 ns) | 76.16 | 76.20 | 76.14 | 76.14 | 76.19 |

In a scratch run of the same flop at ss_hot the toggle still divides by exactly 2 at a 2.4 GHz clock.

### pfd (40 MHz, output loads of a W = 2/1 µm inverter)

| Figure | tt | ss_hot | ff_cold | ff_cold at 105 °C | ss_hot at -40 °C |
|---|---|---|---|---|---|
| up_width_plus_ps (REF leads 1 ns) | 1239.2 | 1309.0 | 1189.8 | 1206.1 | 1306.1 |
| dn_width_plus_ps | 237.8 | 307.4 | 188.3 | 204.8 | 304.2 |
| up_width_minus_ps (REF lags 1 ns) | 237.8 | 307.4 | 188.4 | 204.8 | 304.2 |
| dn_width_minus_ps | 1239.3 | 1309.0 | 1189.8 | 1206.1 | 1306.1 |
| reset_ps (overlap at zero offset) | 245.4 | 317.4 | 194.4 | 213.6 | 311.8 |
| path_asymmetry_ps | -0.01 | 0.00 | 0.00 | 0.00 | 0.00 |
| up_skew_rise_ps (UPB fall after UP rise) | 4.6 | 3.7 | 5.9 | 7.2 | 5.8 |
| up_skew_fall_ps (UPB rise after UP fall) | -5.2 | -8.9 | -1.5 | -2.7 | -12.9 |
| en_off (UP and DN below 10 % with EN low) | 1 | 1 | 1 | 1 | 1 |
| idle_up_max_v over the idle period | 1.3e-6 | 3.6e-6 | 5.0e-6 | 1.1e-4 | 2.0e-6 |

The DN and DNB skews equal the UP ones. The pfd figures are from /work/runs/pfd5/pfd_bench, pfd_bench_ff_hot and pfd_bench_ss_cold. In the pump bench at the lock point, UP and DN peak at 1.86, 1.76 and 1.95 V at tt, ss_hot and ff_cold, so both reach the rail within the reset pulse.

### divider (CLK through 50 Ω, 100 ps edges, FB loaded with a tspc_dff clock input)

| Figure | tt | ss_hot | ff_cold | ff_cold at 105 °C | ss_hot at -40 °C |
|---|---|---|---|---|---|
| ratio_14 .. ratio_18 at 720 MHz | 14 .. 18 | 14 .. 18 | 14 .. 18 | 14 .. 18 | 14 .. 18 |
| ratio_14_960 .. ratio_18_960 at 960 MHz | 14 .. 18 | 14 .. 18 | 14 .. 18 | 14 .. 18 | 14 .. 18 |
| largest difference between two consecutive FB periods, CLK cycles | below 1e-5 | below 1e-5 | below 2e-14 | below 1e-5 | below 1e-5 |
| current_n18_720_ua | 58.1 | 57.6 | 59.7 | 65.6 | 53.4 |
| power_n18_720_mw | 0.105 | 0.098 | 0.113 | 0.124 | 0.091 |

Each ratio printed as exactly the integer of its N (14 for ratio_14 and so on).

The supply figure excludes the charge of the CLK input, which the level shifter supplies. In a scratch run at ss_hot the divider still gave exactly 15 with a 1.2 GHz clock.

## Design failures met

The first flop had equal 1.2 µm stacks in the middle and output stages, and QB dipped to 0.71 V at ss_hot when D was held low across an edge. The middle stack was widened to 1.5 µm and the output stack narrowed, which raised the dip to 1.13 V.

The first PFD took its reset from the buffered UP and DN through a NAND, two long-channel inverters, a NAND with EN and an inverter. The reset pulse was 875 ps at ss_hot, because the reset pfet on front was of minimum width and QB could only rise after middle had discharged. The reset now comes from the flop outputs through one AOI21 and a driver, and an nfet at the foot of the output stack lets the reset pfet lift QB at once. The pulse fell to 323 ps at ss_hot.

With a single nfet stack in the reset gate, at ss_hot a 1 ns lead gave an UP pulse 7 ps wider than the DN pulse for a 1 ns lag. The stack was repeated in mirrored order, which brought the difference below 0.1 ps.

The first divider bench simulated five dividers at once for 230 ns and had not finished after ten minutes. It now simulates one divider, alters the modulus sources between runs and uses a 20 ps step, and takes about two minutes a corner.

## Open items

The reset pulse at zero offset is 317 ps at ss_hot and 312 ps at ss, -40 °C. With the 5 % pump mismatch this is 16 ps of static phase error against the 15 ps share in the budget. It is 245 ps at tt and 194 ps at ff_cold.

At ss, -40 °C, UPB rises 13 ps before UP falls. The pass gate of the UP path is slower than the inverter it stands in for when the devices are slow and cold, and its size has not yet been tuned at that crossing.

The figures come from the schematic only. No layout exists yet for these blocks.

With the pump as its load (pump bench, doc/blocks/pump.md), UP is 6.6 to 11.0 ps wider than DN at the three corners without mismatch, and at tt the difference grew from 6.5 to 11.3 ps when the pump's NMOS switches (on UP and UPB) were widened from 2/0.15 to 6/0.35 against its PMOS switches (on DN and DNB), so it follows the pump's gate loads. The pump's switch sizes cancel it at tt. Under mismatch the difference reaches 27.2 ps (tt, sample 4 of build/pumpfix/final_samples_2), and it is the largest term left in the static phase error. Wider output paths do not cure it (a sigma of 12.8 ps fell only to 10.2 ps at twice the width in a 20-seed scratch deck, build/pumpfix/pfdmc), so most of it comes from the flops' clock-to-Q and reset-to-Q delays. With pfd_dff and the wider first stages, the PFD's part of the static phase error in the pump bench's ten samples fell from 9.7 to 3.7 ps RMS (attempt 5 of doc/attempts/spe_mismatch.md).

## Controller

pll_ctrl (rtl/pll_ctrl.sv) is synthesisable SystemVerilog clocked by REF. It sequences the bias, the regulator preset, the band search, the pump trim and the loop close, runs the lock and loss-of-lock detector, the frequency monitor and the duty monitor's conversions, and holds the registers. Every pin that goes to pll_core comes straight from a flop, so a state decode cannot glitch EN, CAL or PUMP_EN. The same source is read by Icarus 13 (-g2012) and by yosys through read_slang.

### Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | REF, 40 MHz, clocks everything except the two FB counters |
| rst_n | input | asynchronous reset, active low, released on REF and on FB through two-flop synchronisers |
| fb | input | divided clock from pll_core, asynchronous to REF during the search |
| address[3:0], write_data[15:0], write | input | register port, sampled on the rising edge of REF |
| read_data[15:0] | output | the register at address, one REF cycle after address is presented |
| en, fast, cal, p0, p1, pump_en | output | pll_core's EN, FAST, CAL, P0, P1 and PUMP_EN |
| band[2:0] | output | B2..B0 |
| div[4:0] | output | N4..N0, binary N |
| trim[4:0] | output | TRIM4..TRIM0, the pump trim T - 16 |
| locked, fault | output | state LOCKED, and FAULT_NOBAND, FAULT_NOFB or FAULT_NOLOCK |
| duty_compare | input | the duty block's OUT, taken through two flops because it can resolve late near balance |
| duty_enable | output | the duty block's EN, the DUTY_EN bit itself |
| duty_swap | output | the duty block's SWAP, 0 while the duty monitor is off |
| duty_code[6:0] | output | D6..D0, the DAC's trial code, 0 while the duty monitor is off |

### States

| State | Code | EN | FAST | CAL | P1 P0 | PUMP_EN | Leaves |
|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 00 | 0 | to BIAS when ENABLE and START are both set |
| BIAS | 1 | 1 | 1 | 1 | 00 | 0 | to PRESET after 64 cycles, which drops FAST |
| PRESET | 2 | 1 | 0 | 1 | 00 | 0 | after 256 cycles, to SEARCH, or to TRIM with BAND_SET when MANUAL is set |
| SEARCH | 3 | 1 | 0 | 1 | 00 | 0 | to TRIM, REACH or FAULT after the fourth window |
| REACH | 4 | 1 | 0 | 1 | 10 or 01 | 0 | to TRIM when the target is reached, otherwise to FAULT |
| TRIM | 9 | 1 | 0 | 1 | held | 0 | to CLOSE after TRIM_CYCLES (16) cycles |
| CLOSE | 5 | 1 | 0 | 0 | held | 0 | to LOCKING on the next cycle |
| LOCKING | 6 | 1 | 0 | 0 | held | 1 | to LOCKED after 4 good windows in a row, to PRESET after 4 bad ones, or to FAULT when those are the fourth failed attempt |
| LOCKED | 7 | 1 | 0 | 0 | held | 1 | to LOCKING on a bad window, or to FAULT when the handshake stalls, and either sets LOST |
| FAULT | 8 | 1 | 0 | 1 | 00 | 0 | only on a valid DIV write or ENABLE low |

Two events override the table. ENABLE low returns every state to OFF on the next cycle, with all pins low and BAND at 0, and the trim returns to T = 32 one cycle later. A valid DIV write returns every state after BIAS to PRESET on the edge that takes the write, and clears FAULT_NOBAND, FAULT_NOFB, FAULT_NOLOCK and the count of failed attempts. In OFF and BIAS the new N is only stored. Because the sequence leaves OFF only on ENABLE and START, and reset clears both, EN stays low while VDD comes up. START is a command bit and reads back as 0 once BIAS is entered. An unused state code falls into FAULT.

### Band search

A higher band code switches in more capacitance, so it runs slower. The search is a successive approximation over BAND[2:0] with V_REG held at V_MID. Each step sets a trial code, waits 16 cycles and counts FB edges over a 64-cycle window. A count of 64 or more keeps the trial bit. A count below 64 clears it, and that count is kept as the count of the slow end. After three steps the final code c is the slowest code that counted at least 64 (0 when none did), and c + 1, when it exists, is the last trial that counted below 64.

The fourth window counts c itself, which the three steps never count when c is 0. The controller then decides as follows:
- c = 0 and the count is 62 or less: band 0 is still slow, so REACH presets V_HIGH (P1 P0 = 10).
- c = 7 and the count is 66 or more: band 7 is still fast, so REACH presets V_LOW (P1 P0 = 01).
- Otherwise c + 1 is kept if its distance from 64 is strictly smaller than that of c, and c is kept on a tie.
- The kept count must lie within 16 of 64 (one band step of 25 %), or the search ends in FAULT with FAULT_NOBAND.

An end band that counts 63 to 65 is closed at V_MID. Its error is then within the lock detector's own window, and the loop pulls it in from V_MID by itself. At the REACH preset the band is far off instead (band 7 at V_LOW runs 61 % below 600 MHz in the committed ff_cold table), and the detour costs 256 cycles of preset, one more window and a longer settling. A one-count threshold would also make the path depend on FB's phase wherever the ideal count lies between 64 and 65 (ff_cold, N = 14, band 7 at 64.5 counts).

REACH waits 256 cycles for the new preset and counts one window. At V_HIGH the target is reached when the count is at least 64, and at V_LOW when it is at most 64. The pump is then trimmed and the loop closed from that preset, and otherwise FAULT_NOBAND is raised.

A window counts the FB edges that fall within 64 REF periods, so a band whose ideal count at V_MID is 64 f / (N f_REF) counts its floor or its ceiling, as FB's phase at the window decides. The fourth window counts c again, and its count can differ from that of c's binary step. Near a tie the kept band therefore depends on the phases. At tt, N = 14 (committed band table) band 3 counts 68.9 and band 4 counts 59.2, so band 4 is kept only when they fall as 69 and 60, and band 3 otherwise. model.search in pll/model.py is the same rule on integer counts, and model.select_band tries the floor and the ceiling of every window and returns each band that the search can keep, the one kept over the larger share of phases first. tests/test_band_search.py runs pll_ctrl in Icarus on every committed band table at N = 14 to 18 with each of the 16 combinations of floor and ceiling in the four windows, and requires the model's outcome for each, band and T alike (model.counted_search and model.trim), and the same sets of (band, how) and of (band, T) as model.search_outcomes and model.trim_outcomes. FB runs at the kept band's frequency at V_MID over N, and as each window is requested its first edge is placed 0.2 % of an FB period after the window opens (the ceiling) or 0.2 % short of a whole period (the floor). A table with a count nearer a whole number than that fails the test, because these phases could not show both of its counts. In REACH FB runs half a count beyond 64 on the side that REACH looks for, so REACH always closes and its trim is seen. Seven more tables, the tt table scaled so that an end band counts 30.5, 50.5 or 62.5 (band 0) or 66.5, 100.5, 200.5 or 300.5 (band 7) at V_MID for one N, take REACH over the whole trim range, with T held at 47 and at 16 and with the count saturated at 255. The run took 53 s.

### Pump trim

The loop's unity-gain frequency follows I_CP K_VCO / N. The band search leaves each N near V_MID of its own band, and both the band's K_VCO / f and the place inside it change with N, so with a fixed pump the bandwidth at N = 18 lies up to 10 % from that at N = 14 (doc/attempts/dr1_bandwidth.md). pll_ctrl therefore sets the pump current from the search's result, I_CP = 40 µA × T / 32, on the five trim pins that carry T - 16 to pll_core's TRIM0 to TRIM4.

K_VCO / f at the lock point is the kept band's own K_VCO / f at V_MID times k / 64, where k is the band's count at V_MID in a 64-cycle window. Holding I_CP K_VCO / N constant asks for T in proportion to the band's weight over k:

    T = floor((16 W + k) / (2 k)), held to 16 to 47

This is 8 W / k rounded to the nearest step, with W the band's weight in eighths of a step. k is the kept band's own count, which is the fourth window's count when band c is kept and the count of its binary step when the slower neighbour c + 1 is kept. After REACH, k is the end band's count in the fourth window at V_MID, and the count of REACH's own window at the preset is not used. A MANUAL start has no count and takes k = 64. model.trim, model.manual_trim and model.trim_outcomes in pll/model.py hold the same rule.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| W, eighths of a step | 284 | 270 | 260 | 256 | 254 | 253 | 253 | 252 |
| T at 64 counts (MANUAL) | 36 | 34 | 33 | 32 | 32 | 32 | 32 | 32 |

W is 256 times the ratio of band 3's K_VCO / f at V_MID to the band's own, averaged over the blocks bench at tt, ss_hot and ff_cold on b025104 (/work/runs/base_blocks_tt, base_blocks_ss_hot and base_blocks_ff_cold, kvco_mhz_per_v_bN over f_mid_mhz_bN, extracted oscillator cell). The three corners agree within 1.6 %. Band 1 spreads most (268.3 at ff_cold to 272.3 at ss_hot), and every other band lies within 0.6 %. A kept count within 16 of 64 gives T from 25 (band 7 at 80 counts) to 47 (band 0 at 48).

The weights are a table by band because a second count at another preset would cost more than it gives. It needs that preset and 256 more cycles of settling, about 6.4 µs of start-up, and the count difference between two presets of about 30 resolves K_VCO to only about 3 %, coarser than the weights' spread of 1.6 % over the corners.

TRIM follows SEARCH or REACH when they close, and PRESET in MANUAL, with CAL high, PUMP_EN low and P1 P0 held. Its first cycle loads a restoring divider with 16 W + k and 2 k, and the next six find one quotient bit each. A quotient of 64 or more leaves all six bits set, so it is held at 47 like any other above 47. The pins move on the edge that ends the eighth cycle, and TRIM lasts TRIM_CYCLES, a localparam of 16 cycles for now, which leaves the pump 8 cycles of TRIM and the cycle of CLOSE (225 ns) to settle before PUMP_EN rises. The pump's settling after a trim step has not been measured yet, and TRIM_CYCLES will be set from it.

The trim pins change only in TRIM and one cycle after OFF is entered (back to 32), so they never move while PUMP_EN is high. Reset sets 32. FAULT, a loss of lock and a DIV write keep the present T until the next TRIM, and a valid DIV write always leads to one through a new search.

ICP (address 10) reads the trim. With ICP_MANUAL_EN set, TRIM applies MANUAL_T in place of the computed T. A write to ICP never moves the pins. It takes effect at the next TRIM, so MANUAL_T is applied by a DIV write or a new start, and clearing ICP_MANUAL_EN returns to the computed T at the next search in the same way.

| Bits | Field | Access | Reset |
|---|---|---|---|
| 15 | ICP_MANUAL_EN | read, write | 0 |
| 13:8 | MANUAL_T | read, write, 16 to 47 | 32 |
| 5:0 | T in use, the trim pins plus 16 | read | 32 |

Bits 14, 7 and 6 read 0. A write whose MANUAL_T lies outside 16 to 47 (0 to 15 or 48 to 63) is refused like a bad DIV. Both fields keep their old values and ERR is set.

### Lock detector

In LOCKING and LOCKED the FB count is taken in back-to-back 64-cycle windows, with about 8 cycles between them for the handshake. A window is good when the count is 63 to 65, so the FB and REF counts agree within one, and bad when it differs from 64 by 2 or more. LOCKING needs 4 good windows in a row for LOCKED, and 4 bad ones in a row return it to PRESET for a new search.

A return from LOCKING to PRESET counts as a failed attempt. The count is cleared on LOCKED, on a valid DIV write and on ENABLE low, and the fourth failed attempt goes to FAULT with FAULT_NOLOCK instead of PRESET. Without it a band that cannot reach the target, such as a MANUAL BAND_SET of 7 for N = 18 at tt, would cycle through PRESET and LOCKING with no flag.

LOST is set when a lock ends, either by a bad window in LOCKED or by a stalled handshake (FAULT_NOFB) in LOCKED. It is sticky and is cleared only by writing 1 to it.

### FB count crossing

FB edges are counted in FB's own domain by an 8-bit saturating counter. The REF side raises a window request for 64 cycles, and the request reaches the FB domain through two flops. The FB side clears the count on the first edge that sees the request and counts every edge while it stays high. A third FB flop, the acknowledge, follows the synchronised request and returns to REF through two flops. REF reads the count only after it has seen the acknowledge high and then low again, when the counter has stopped and the value is held. Start and stop pass through the same synchronisers, so a window counts 64 REF periods of FB edges within one count.

Before a window opens, the acknowledge must be low. If it is still high (FB stopped inside an earlier window), or if it does not return low after the window closes, the wait is limited. FAULT_NOFB is raised 256 REF cycles after the handshake starts, and the pump stays off. The count is multi-bit data that crosses without its own synchroniser, so the flow must treat fb_count into measure_count as a held path (false path or a max delay of one REF period) and the two synchronisers as clock-domain crossings.

### Frequency monitor

The monitor counts FB edges over windows of exactly 1024 REF cycles and compares each count with a programmed range. Windows run back to back from CLOSE on, in LOCKING, LOCKED and FAULT alike, and go on through the PRESET of a failed lock attempt, so a clock that is off frequency while the loop acquires, after a loss of lock or in FAULT is counted as well as a locked one. FB is the divided clock, so a locked loop counts 1024 in a window at every N, and one count is 0.1 % of frequency. This is finer than the lock detector, whose good window of 63 to 65 counts in 64 allows about 1.6 %. A user who wants a flag outside ±0.5 % programs MON_LO = 1019 and MON_HI = 1029. The count itself carries up to one count of quantisation, so a frequency within 0.1 % of either end can read on either side of it.

The crossing repeats that of the band search with its own signals. The REF side raises monitor_request for 1024 cycles. It reaches the FB domain through monitor_request_meta and monitor_request_sync, and a 16-bit counter (monitor_fb_count) restarts at the first FB edge that sees it and counts while it stays high. The counter saturates at 0xFFFF. The acknowledge monitor_open returns through monitor_ack_meta and monitor_ack_sync, and REF reads the count into MON_COUNT only after it has seen the acknowledge high and then low again, when the count is held. After the read the monitor arms again, and the next window opens on the following cycle if the acknowledge is low. The flow must treat monitor_fb_count into monitor_count as a held path and the monitor's two synchronisers as clock-domain crossings, as for the band search's.

A complete window whose count is below MON_LO or above MON_HI sets MON_FLAG. Both ends lie inside the range, and the flag is sticky until STATUS is written with bit 9 set. The first window opens in LOCKING, two cycles after CLOSE, so the first windows after a start also count the acquisition. To judge the locked loop alone, MON_FLAG is cleared after the first MON_COUNT update that follows LOCKED.

Each half of the handshake is limited to 64 REF cycles: arming, which waits for the acknowledge to be low, and closing, which waits for it to rise and fall after the request has dropped. A handshake that runs out is a stall. It sets MON_FLAG, writes 0 to MON_COUNT and arms again, so with FB stopped the flag returns after every clear (64 cycles later when the acknowledge is stuck high, about 1090 cycles later when it never rose). Closing takes three FB edges and up to three REF edges, so only an FB below about 1/20 of REF (about 50 counts a window) runs out. Such an FB is flagged whatever the range, the reset range included.

A window is dropped only by an accepted DIV write, by ENABLE low or by a reset. A loss of lock, a failed lock attempt and FAULT do not drop it. A dropped window changes neither MON_COUNT nor MON_FLAG. The monitor then stays idle until the sequencer reaches CLOSE again, and its next window opens once the old acknowledge has fallen.

The range is kept ordered. A write of MON_LO above MON_HI, or of MON_HI below MON_LO, is refused, the old value is kept and ERR is set. No count lies outside the reset range (0 to 0xFFFF), so with it only a stall raises the flag. To move the range past its present ends, the end on that side is written first (MON_HI before MON_LO when raising it).

### Duty monitor

The duty monitor measures the duty cycle of the clock at the pad through the duty block, which holds an RC averager of the pad clock (its output is the duty times VDD), a 7-bit DAC across VDD and a clocked comparator with an input swap. pll_ctrl runs a successive approximation over the DAC, once with SWAP low and once with SWAP high, and adds the two codes. duty_enable is the DUTY_EN bit of CTRL itself, so the block is powered exactly while the bit is set, and conversions run in every state of the sequencer from OFF to FAULT.

DUTY_START REF cycles after DUTY_EN is set, the first trial code (64) is applied with SWAP low. Each bit's trial code is applied on a rising edge of REF and decided DUTY_SETTLE + 2 cycles later. The bit is kept when the averager is above the tap, which is OUT xor SWAP. After bit 0 the SWAP-low code is held, and SWAP rises on the same edge as the next trial code of 64, so a change of SWAP has the same settling as a new code. After bit 0 of the SWAP-high half, the sum of the two codes is written to DUTY, DUTY_FLAG is judged, and the next conversion starts at once with SWAP low.

The comparator evaluates while REF is low and holds OUT from about 2 ns after REF falls until the next fall. OUT passes duty_compare_meta and duty_compare_sync, because a comparator near balance can resolve late. The decision read DUTY_SETTLE + 2 cycles after a trial code therefore comes from the evaluation that began at the REF fall DUTY_SETTLE - 1/2 cycles after the code, and no earlier evaluation can reach a decision. DUTY_START and DUTY_SETTLE are localparams of rtl/pll_ctrl.sv, 16 and 14. A half-scale step of the duty block's tap settles to a quarter step in 249.6 ns at ss_hot and 302.5 ns at ss and -40 °C (duty bench, schematic), within the 13.5 cycles (337.5 ns) before its decision, and the duty bench's row duty_settle holds that bound. duty_timer has 10 bits, so DUTY_START may be raised to 1023 and DUTY_SETTLE to 1022 without other changes.

| Figure | REF cycles |
|---|---|
| DUTY_EN set to the first trial code | DUTY_START = 16 |
| one bit | DUTY_SETTLE + 2 = 16 |
| one conversion, 14 bits | 2 × 7 × (DUTY_SETTLE + 2) = 224 (5.6 µs) |
| DUTY_EN set to the first DUTY update | DUTY_START + 224 = 240 (6.0 µs) |
| DUTY update to update | 224 |

DUTY is the reading in 1/128 of the period with one fractional bit, so it is 256 times the duty. The tap of code c lies at c/128 of VDD, so without offset each half ends at floor(128 V_avg / VDD). A comparator offset moves the two halves by equal amounts in opposite directions and cancels in the sum, and one 1/256 step centres the two floors. The averager's mean V_avg / VDD lies 0.41 to 0.57 points below the pad's duty at its VDD/2 crossings (duty bench), so DUTY_EDGE adds one step more, and DUTY is the sum plus 2, held at 255. The half step is kept because the 7-bit step of 0.78 percentage points is close to the accuracy row of 1.0 point, and rounding the sum to 1/128 would add up to 0.39 points.

A complete conversion whose DUTY is below 2 × DUTY_LO or above 2 × DUTY_HI sets DUTY_FLAG. Both ends lie inside the range, and the flag is sticky until STATUS is written with bit 11 set. No reading lies outside the reset range (0 to 127). The range is kept ordered as MON_LO and MON_HI are. A write of DUTY_LO above DUTY_HI, or of DUTY_HI below DUTY_LO, is refused, the old value is kept and ERR is set. The whole 16-bit word is compared, so a value above 127 is refused as well.

In OFF the oscillator's level shifter is parked and the pad rests at a rail, so a conversion there reads 0 or 254 and raises DUTY_FLAG against any range narrower than the reset range. To judge the locked clock alone, DUTY_FLAG is cleared after the second DUTY update that follows LOCKED, because the first can come from a conversion that began before it.

Clearing DUTY_EN, or a reset, ends a conversion on that edge. duty_enable falls, duty_code and duty_swap return to 0, and DUTY and DUTY_FLAG keep their values (a reset clears them to 0). No flag is judged from the broken conversion, and the next DUTY_EN starts again with the DUTY_START wait. A CTRL write that keeps DUTY_EN set does not restart a conversion.

### Registers

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | [0] ENABLE, [1] START, [2] MANUAL, [3] DUTY_EN | read, write | 0 |
| 1 | DIV | [4:0] N, 14 to 18 | read, write | 18 |
| 2 | BAND | [2:0] BAND_SET, [6:4] BAND_FOUND | BAND_SET read and write, BAND_FOUND read only | 0 |
| 3 | STATUS | [3:0] STATE, [4] LOCKED, [5] LOST, [6] FAULT_NOBAND, [7] FAULT_NOFB, [8] ERR, [9] MON_FLAG, [10] FAULT_NOLOCK, [11] DUTY_FLAG | read, and writing 1 clears LOST [5], ERR [8], MON_FLAG [9] and DUTY_FLAG [11] | 0 |
| 4 | MON_LO | [15:0] lowest count inside the range | read, write (refused above MON_HI) | 0x0000 |
| 5 | MON_HI | [15:0] highest count inside the range | read, write (refused below MON_LO) | 0xFFFF |
| 6 | MON_COUNT | [15:0] FB count of the last complete monitor window, 0 after a stalled handshake | read only, writes ignored | 0 |
| 7 | DUTY_LO | [6:0] lowest reading inside the range, in 1/128 of the period | read, write (refused above DUTY_HI or 127) | 0 |
| 8 | DUTY_HI | [6:0] highest reading inside the range, in 1/128 of the period | read, write (refused below DUTY_LO or above 127) | 127 |
| 9 | DUTY | [7:0] sum of the SWAP-low and SWAP-high codes of the last complete conversion plus 2, held at 255, 256 times the duty | read only, writes ignored | 0 |
| 10 | ICP | [15] ICP_MANUAL_EN, [13:8] MANUAL_T, [5:0] T in use | ICP_MANUAL_EN and MANUAL_T read and write (refused outside 16 to 47), T read only | 0x2020 |
| 11 to 15 | none | | read as 0 | 0 |

A DIV write of any value outside 14 to 18 (the whole 16-bit word is compared) is refused. The old N stays on div[4:0] and ERR is set, and the sequencer does not restart. BAND_FOUND is the band in use after the search, REACH or a MANUAL start. ERR is also set by a refused MON_LO, MON_HI, DUTY_LO, DUTY_HI or ICP write.

### Timing

| Step | REF cycles |
|---|---|
| BIAS | 64 |
| PRESET | 256 |
| search step: wait, start, window, handshake | 16 + 2 + 64 + about 6 |
| REACH: preset wait, window, handshake | 256 + 2 + 64 + about 6 |
| TRIM: load, six quotient bits, apply, settle | 16 (TRIM_CYCLES), pins moved after 8 |
| CLOSE | 1 |
| lock: 4 good windows | about 4 × 72 |
| handshake limit (FAULT_NOFB) | 256 |
| failed attempt: preset, trim, close, 4 bad windows | about 256 + 16 + 1 + 4 × 72 |
| CLOSE to the first monitor request | 2 |
| monitor window | 1024 |
| monitor read to read, back to back, FB near REF | 1024 + 5 to 7 |
| monitor handshake limit, arming or closing (stall) | 64 |

### Verification

The logic bench (`python3 -m pll.logic_bench`, the signoff bench logic) first synthesises rtl/pll_ctrl.sv with `yosys -p "read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl; stat"`. A yosys error, or any warning other than ABC's note that the mapped network is combinational, counts as one failure. It then builds pll_ctrl alone in Icarus and runs four cocotb modules from tests/logic in separate simulations. pll_ctrl_reset holds reset from time zero, releases it, and counts the output bits that are X or Z at each of the first 10 REF edges after release. The internal reset is still held for two of those edges by its synchroniser, so a flop left out of reset shows only on the later ones. pll_ctrl_cases drives FB from the loop model. On every REF edge the bench reads pll_ctrl's pins, passes them to SampledLoop.reference_cycle with LoopParameters.nominal of the band table and both pump currents at 40 µA × T / 32 from the trim pins, and drives FB high at each returned edge time and low half an FB period later. A case that locks must end in LOCKED in one of the bands that model.select_band returns, with the V_REG (within 5 mV) of that band's model.lock_point, within 1500 cycles of START, and must hold LOCKED with LOST clear for 400 more cycles. After a search the band and T on the pins must be one of model.trim_outcomes for the table and N. A trim watch follows the pins on every REF edge in every case of pll_ctrl_cases, pll_ctrl_trim and pll_ctrl_duty. The trim may change only on an edge that leaves TRIM or OFF, with PUMP_EN low before and after that edge, and one edge in OFF must leave T at 32. A miss fails the case at once. The bench also records the count of every window completed in LOCKING, and LOCKED must come exactly at the window that completes the first run of 4 counts within 63 to 65. Some cases hold FB at an exact fraction of REF (count/64) in chosen states instead of the loop model.

| Case | What is checked |
|---|---|
| lock_every_n, N 14 to 18 with every committed band table (tt, ss_hot, ff_cold, ss_cold, ff_hot, ss_lowrc, ff_highrc) | lock, (band, T) one of model.trim_outcomes, ICP reading T, the pins moved at most once and in TRIM, and REACH taken exactly where the end band's ideal count at V_MID is 66 or more (or 62 or less) |
| reach_ff_cold_560 | N = 14 at ff_cold locks in band 7, through REACH exactly when band 7's ideal count at V_MID is 66 or more (64.5 counts in the committed table, so no REACH) |
| reach_beyond_band_7, reach_beyond_band_0 | tt table scaled so that N = 16 lies 3 % beyond band 7 or band 0 at V_MID, which must lock through REACH with T = model.trim of the end band and its fourth-window count |
| reach_rule_band_7, counts 65 and 66 | ff_cold scaled so that band 7 counts 65.3 at N = 15, with FB held at the count while the search counts band 7: 65 must close at V_MID and 66 must go through REACH, and both lock |
| no_band_slow, no_band_fast | tt table scaled so that band 0 at V_HIGH is 10 % slow (N = 18) or band 7 at V_LOW 10 % fast (N = 14), which must raise FAULT_NOBAND with PUMP_EN never high and T left at 32 |
| no_band_gap | tt table with bands 0 to 3 moved up and 4 to 7 down so that bands 3 and 4 lie a factor of 2 apart around N = 16 (90.5 and 45.3 counts), which must raise FAULT_NOBAND with T left at 32 |
| fb_stopped_in_search, fb_stopped_in_lock | FB stopped inside a window, then FAULT_NOFB within 256 cycles of the window's close, with LOST set only when the stall ends a lock |
| fb_stopped_before_window | FB stopped inside a LOCKED window and a DIV write 10 cycles later, so the next search window cannot arm, then FAULT_NOFB within 256 cycles of arming with no window opened |
| div_write_in_search, steps 0 to 3 | DIV write inside each window of the search, then PRESET on the next edge and lock at the new N |
| div_write_in_reach | DIV write in REACH (ff_cold scaled so that band 7 counts 69 at N = 14), then lock at N = 17 |
| div_write_locked_ss_hot | locked at N = 14 at ss_hot, then N = 18 and lock in band 1 |
| div_write_other_states | writes in PRESET, CLOSE and LOCKING restart, writes in OFF and BIAS only store N |
| div_write_in_fault | a write in FAULT starts a new search that locks |
| bad_div_values | 13, 19, 0, 31, 0x0030 and 0x8010 refused while locked (the last two have 16 in their low 5 bits), N kept, ERR set and cleared |
| lasting_loss | band table scaled under the locked loop so that the band falls 5 % short at the top of V_REG, then LOST, a new search and lock in another band with LOST still set |
| enable_low_mid_sequence | every pin low at once, nothing starts on ENABLE alone, and a new start locks |
| reset_mid_sequence | reset inside REACH (ff_cold scaled so that band 7 counts 69 at N = 14), then every pin low, nothing starts without ENABLE and START, and a new start locks |
| manual_band | MANUAL with BAND_SET at the lock point's band locks without a search, with T = model.manual_trim of the band |
| manual_band_no_lock | MANUAL with band 7 at N = 18 at tt, which cannot lock: FAULT_NOLOCK after exactly 4 LOCKING attempts, PUMP_EN low, and a DIV write clears it |
| search_band_no_lock | tt table with bands 3 and 4 at 90 and 50 counts for N = 16 and bands 4 to 7 nearly flat in V_REG, so the search keeps band 4 and it never locks: FAULT_NOLOCK after exactly 4 LOCKING attempts |
| lock_detector_bad_ratio, 62/64 and 66/64 | FB held at the ratio in LOCKING never locks and returns to PRESET after exactly 4 bad windows |
| lock_detector_good_ratio, 63/64 and 65/64 | FB held at the ratio in LOCKING locks after exactly 4 good windows |

The bench prints failures (failed cases plus the yosys check), fault_detected (1 when all three no-band cases raised FAULT_NOBAND and never closed the loop) and unknown_outputs (the largest count over the 10 edges). It exits non-zero when Icarus cannot build or a module leaves no results. From `signoff sim signoff/pll.toml logic --out build/logic_final` (model, committed band tables of the extracted oscillator cell): failures = 0, fault_detected = 1, unknown_outputs = 0 over 46 cases, 1384 yosys cells (209 flops, the frequency monitor included) and 26.0 s of CPU. START to LOCKED took 962 to 970 cycles (24.2 µs) without REACH and 1369 cycles (34.2 µs) with it. With the monitor windows of DR18, `signoff sim signoff/pll.toml logic --out build/logic_dr18` on commit 6aa38a1 gave failures = 0, fault_detected = 1 and unknown_outputs = 0 over the same 46 cases, with 1461 yosys cells (210 flops) and no yosys warning.

Each new check was confirmed by running the cases against a copy of rtl/pll_ctrl.sv with one change, and each copy failed its case: a good window widened to 62 to 66 (lock_detector_bad_ratio), LOCKED after one good window (lock_every_n and lock_detector_good_ratio), REACH on a one-count excess (reach_rule_band_7 at 65), DIV compared on its low 5 bits (bad_div_values), START without reset (unknown_outputs_after_reset), no failed-attempt limit (manual_band_no_lock and search_band_no_lock), no LOST on a stall in LOCKED (fb_stopped_in_lock) and no time-out while arming (fb_stopped_before_window).

pll_ctrl_trim checks the pump trim and the ICP register with FB from the loop model, as pll_ctrl_cases does.

| Case | What is checked |
|---|---|
| manual_trim_override | tt at N = 16 locks with T = 34. ICP_MANUAL_EN with MANUAL_T = 40 leaves the pins alone while locked, a DIV write then trims to 40 (once, in TRIM) and the loop locks with it, and with the enable cleared the next DIV write returns to T = 34 |
| refused_manual_trim | ICP reads 0x2020 after reset. MANUAL_T of 15, 48, 63 and 0 is refused with ERR and both fields kept, in OFF and while locked, 16 and 47 are accepted, bits 14, 7 and 6 read 0, and no write moves the pins |
| div_write_recomputes | ss_hot locked at N = 14 (T = 31), then DIV writes of 16 and 18 while locked, each moving the pins once, in TRIM, to a T of model.trim_outcomes (35 and 36) |
| manual_start_trim | a MANUAL start in each band 0 to 7 gives model.manual_trim of the band, and with ICP_MANUAL_EN MANUAL_T = 20. TRIM lasts TRIM_CYCLES with CAL high and PUMP_EN low, the pins move only on the edge that ends its cycle TRIM_APPLY, CLOSE and LOCKING follow, and ENABLE low returns T to 32 one edge after OFF |
| fault_keeps_trim | tt locked at N = 16, then FB stopped: FAULT_NOFB with the locked T on the pins and in ICP for 200 cycles, and a DIV write trims again and locks at N = 17 |

From `signoff sim signoff/pll.toml logic --out /work/runs/logic/trim_logic` on the RTL with the trim (model, committed band tables of the extracted oscillator cell, RTL simulation): failures = 0, fault_detected = 1 and unknown_outputs = 0 over 97 cases, 2161 yosys cells (324 flops) and 42.6 s of CPU (48.3 to 51.8 s in earlier runs of the same cases on a busier machine). The same bench on b025104 (`--out /work/runs/logic/base_logic`) gave 72 cases, 1845 cells and 27.7 s of CPU. START to LOCKED took 979 to 984 cycles (24.6 µs) in lock_every_n, none of which takes REACH, and 1381 to 1387 cycles (34.6 µs) through REACH, 16 cycles of TRIM more than before. T on the pins after each search of lock_every_n was the following.

| Table | N = 14 | 15 | 16 | 17 | 18 |
|---|---|---|---|---|---|
| tt | band 3, T = 30 | 3, 32 | 3, 34 | 2, 31 | 2, 33 |
| ss_hot | 1, 31 | 1, 33 | 1, 35 | 0, 33 | 0, 36 |
| ff_cold | 7, 31 | 6, 31 | 6, 33 | 5, 31 | 5, 33 |
| ss_cold | 2, 36 | 1, 32 | 1, 34 | 1, 37 | 0, 32 |
| ff_hot | 4, 32 | 3, 31 | 3, 33 | 2, 31 | 2, 32 |
| ss_lowrc | 2, 33 | 2, 35 | 1, 32 | 1, 34 | 0, 33 |
| ff_highrc | 5, 31 | 5, 33 | 4, 31 | 4, 33 | 3, 30 |

Each trim check was confirmed against a copy of rtl/pll_ctrl.sv with one change (/work/runs/logic/mutations), run through `python3 -m pll.logic_bench` in that copy, and each copy failed the cases named.

| Change | Cases failed |
|---|---|
| T applied in CLOSE instead of TRIM | 55, every case that closes the loop with a T other than 32 (trim watch) |
| the kept neighbour trimmed from band c's count | 22, among them lock_every_n at 13 table and N pairs |
| no rounding term (floor of 8 W / c) | 17, among them lock_every_n at 8 pairs and the REACH cases |
| REACH trimmed from its own window at the preset | reach_beyond_band_7, reach_beyond_band_0, reach_rule_band_7 at 66 |
| MANUAL_T of 48 accepted | refused_manual_trim |
| an ICP write moving the pins at once | manual_trim_override |
| T kept in OFF | manual_start_trim, div_write_other_states |
| TRIM one cycle long (state left at timer = TRIM_CYCLES) | manual_start_trim, manual_trim_override |

tests/test_band_search.py failed on the second and fourth changes as well. A TRIM_CYCLES of 15 in the RTL passes, because the bench reads TRIM_CYCLES from pll_ctrl itself, as it reads DUTY_START and DUTY_SETTLE.

pll_ctrl_duty drives duty_compare from a model of the duty block in tests/logic/duty_comparator.py. The averager sits at the duty less EDGE (0.45 points) times VDD, the tap follows the DAC formula above and moves exponentially from its last value whenever duty_code changes, and the comparator adds an input offset. It evaluates at every REF fall on the tap reached at that instant and drives duty_compare 2 ns later. VDD is 1.8 V, the offset 35 mV (the widest code split of the duty bench's tt mismatch samples, 5 steps) and the time constant 45 ns (the tap's settling at ss_hot, 249.6 ns to a quarter step of a half-scale step). As an option, an evaluation that begins less than DUTY_SETTLE - 1/2 cycles after the last change of duty_code or duty_swap returns the wrong answer. The module reads DUTY_START and DUTY_SETTLE from pll_ctrl itself. A watcher follows the duty pins on every REF edge. duty_code and duty_swap must be 0 while duty_enable is low, the first trial code must come DUTY_START cycles after duty_enable rises, every later change of code or SWAP DUTY_SETTLE + 2 cycles after the last, and every reading 2 × 7 × (DUTY_SETTLE + 2) cycles after its first trial code. DUTY and DUTY_FLAG may change only on a reading (or a clear), and the flag may fall only on a STATUS write with bit 11.

| Case | What is checked |
|---|---|
| reading, duty 40, 45, 50, 55 and 60 % with the offset +35 and -35 mV | two readings each with ENABLE low (state OFF), each within 1 of 256 times the duty, and DUTY read back through the port |
| unsettled_decisions, the same ten | a reading with wrong answers from every evaluation that began before the settle, then one with the comparator put right, which must be equal and within 1 of 256 times the duty |
| flag | DUTY_LO = 58 and DUTY_HI = 70 (45.3 to 54.7 %): 50 % leaves DUTY_FLAG clear, 56 % and 44 % set it, a STATUS write of bit 11 clears it and leaves ERR, and one of bits 5, 8 and 9 clears ERR and leaves it |
| refused_range | DUTY_LO above DUTY_HI, DUTY_HI below DUTY_LO and either above 127 refused with ERR and the old value, equal ends accepted, DUTY read only, reset values 0 and 127, addresses 11 to 15 read as 0 |
| broken_conversion, DUTY_EN low, DUTY_EN toggled, reset | a conversion broken in its SWAP-high half after the averager moved from 40 to 60 %: pins at 0 on that edge, DUTY and the cleared flag kept (0 after reset), no reading with DUTY_EN low, and the first reading after DUTY_EN is set again DUTY_START + 224 cycles later at 60 % with the flag |
| loop_states | DUTY_EN set in OFF, then START at N = 16 on the tt band table, lock, and FB stopped until FAULT: readings unbroken through OFF, BIAS, PRESET, SEARCH, CLOSE, LOCKING, LOCKED and FAULT, right in LOCKED and FAULT, and a CTRL write that keeps DUTY_EN leaves the conversion running |

From `signoff sim signoff/pll.toml logic --out build/logic_final` on the RTL of commit 9e4f3b9 with DUTY_SETTLE = 14, DUTY_EDGE = 1 and the duty bench's figures in the model (model of the duty block, RTL simulation): failures = 0, fault_detected = 1 and unknown_outputs = 0 over 72 cases, 26 of them in pll_ctrl_duty, with 1845 yosys cells, in 34.8 s of CPU. The readings were 103, 115, 127, 141 and 153 at 40 to 60 % (256 times the duty is 102.4, 115.2, 128, 140.8 and 153.6) with either sign of the offset. With the wrong early answers (182 in each first conversion) every reading was the same as without them. On the RTL of commit b57f438, with DUTY_SETTLE = 4, the tap at (c - 0.5)/128 and the model at 8 mV and 10 ns, the same bench (`--out build/dutylogic_logic`) gave failures = 0 over the same 72 cases with 1840 yosys cells (271 flops). The reset test counts duty_enable, duty_swap and duty_code among its outputs, and on a copy of rtl/pll_ctrl.sv with duty_code left out of reset it gave unknown_outputs = 7.

The planted fault tests/faults/duty_early_read.patch takes each bit's decision one REF cycle early, as if the count left out one synchroniser flop, so the decision comes from an evaluation that began DUTY_SETTLE - 3/2 cycles after the trial code. Every duty case but refused_range fails on it. On the RTL of commit b57f438 the watcher found bits 5 cycles apart, and unsettled_decisions read 254 at 40 % with the wrong early answers against 103 without them. Applied with `git apply` to a copy of commit b57f438 outside the repository, it gave failures = 25 (`signoff sim signoff/pll.toml logic --out build/dutylogic_early_read` in that copy), so it fails the row logic_bench, and signoff/pll.toml lists it among the faults. On the RTL with the pump trim it still applies (`git apply --check`, then `git apply` on a copy of the working tree outside the repository) and gave failures = 25 of 97 cases, the same 25 duty cases, with no trim case failing (`signoff sim signoff/pll.toml logic --out /work/runs/logic/fault_early_read` in that copy).

### Monitor bench

The monitor bench (`python3 -m pll.monitor_bench`, the signoff bench monitor, `make monitor`) builds pll_ctrl alone in Icarus with a time precision of 1 fs and runs tests/logic/pll_ctrl_monitor.py with duty_compare held low and DUTY_EN clear. FB is a clock driven by the bench at a set x = 1024 f_FB / f_REF, neither through the loop model nor through a divider. Its period is rounded to 2 fs, which keeps x within 1e-7 of the value asked for, and none of the periods is a simple fraction of REF, so the window phase moves from one window to the next. A new period takes effect at a falling edge of FB, so no edge is lost or added, and FB can also be stopped low at a falling edge. The bench keeps every period it has driven. Every case writes its N to DIV and starts with MANUAL and BAND_SET = 3 so that the search is skipped. FB within the lock detector's 63 to 65 counts reaches LOCKED, and FB further off stays in LOCKING, retries from PRESET and ends in FAULT_NOLOCK. N does not change FB, so in monitor_range the start of FB is offset by 3.1 ns × (N − 13) to give each N its own phase.

On every REF edge the bench follows the monitor's state, request, handshake, MON_COUNT and MON_FLAG and the sequencer's state, and it requires the following:
- a read comes from a request of exactly 1024 REF cycles, and its count equals the FB rising edges that the bench drove while the request was high (either count is accepted for an edge that falls exactly on a request edge),
- a read outside MON_LO to MON_HI sets MON_FLAG, and MON_FLAG changes at no other time than such a read, a stall or a clear,
- a stall comes only with FB stopped and leaves MON_COUNT at 0,
- MON_COUNT changes at no other time than a read or a stall,
- a window is dropped only by an accepted DIV write or ENABLE low,
- the monitor leaves IDLE on the edge after the sequencer is in CLOSE, LOCKING, LOCKED or FAULT with ENABLE high and no DIV write, and at no other time,
- in back-to-back windows, reads are 1024 + 5 to 7 cycles apart, and up to 1024 + 4 + floor(3 T_FB / T_REF) with FB slower than REF, because the acknowledge falls three FB edges after the request.

| Case | What is checked |
|---|---|
| monitor_range, N 14 to 18 | MON_LO = 1020 and MON_HI = 1028. With x = 1.01 × 1028 the first window sets MON_FLAG, a STATUS write without bit 9 keeps it and one with bit 9 clears it. With x = 0.99 × 1020 the first window after the change sets it. With x = 1020.5 and then 1027.5 (half a count inside each end), four windows each, every one wholly in LOCKED and with the flag cleared before it, never set it. |
| off_frequency, fast_5, slow_5, fast_30, slow_30 | N = 16 with x = 1024 × 1.05, 0.95, 1.30 and 0.70 from the start. The first window must open in LOCKING and the second must run into FAULT, LOCKED must never be reached, each of the two windows must set MON_FLAG, and FAULT_NOLOCK must be set. |
| stopped_in_lock | x = 1027.5, locked at N = 16, FB stopped 400 cycles into a window: the close handshake must stall, MON_FLAG must be set and MON_COUNT read 0, and after a clear the next arming must stall within 68 cycles and set the flag again, with FAULT and FAULT_NOFB in STATUS |
| stopped_from_start | no FB edge at all from time zero: the first window, opened in LOCKING, must stall in its close handshake and set MON_FLAG with MON_COUNT at 0, the next window must do the same after a clear, and nothing may be read |
| broken_window, div_write, enable_low | a window broken 400 cycles in by a DIV write (16 to 17), or by ENABLE low followed by a new START: exactly one window dropped, nothing read from it, MON_COUNT keeps the last complete window's count, MON_FLAG stays clear, and two windows are read after the restart |
| broken_window, handshake | the same with the DIV write between the fall of the request and the read |
| lock_lost | x = 1027.5, locked at N = 16, then x = 1072 (67 counts in 64) from 400 cycles into a window until LOCKED is left, then 1027.5 again: that window must be read, not dropped, with LOCKED and LOCKING in it, a count above 1028 and MON_FLAG and LOST set, and after the relock two windows must leave the cleared flag clear |
| reset_mid_window | reset 300 cycles into a window that follows a flagged one: MON_LO 0, MON_HI 0xFFFF, MON_COUNT 0 and MON_FLAG 0, no unknown output bit over the first 10 edges after release, and after a new start a window at x = 1.01 × 1028 sets no flag with the reset range |
| refused_range | MON_LO above MON_HI and MON_HI below MON_LO are refused with ERR set and the old value kept, equal ends are accepted, and a write to MON_COUNT is ignored |

In broken_window the FB period is switched halfway through the window before the broken one. That window then counts 1025 or 1026 and the broken one would count 1027 or 1028, so a read of the broken window shows in MON_COUNT.

The bench prints flag_above and flag_below (1 only when MON_FLAG was set at every N), flag_inside (1 when it was set inside the range at any N, or when a window there was never read), flag_off (1 only when all four off_frequency cases met every flag check above), flag_stopped (1 only when both stopped cases did), failures (failed cases), windows (reads whose count was checked against the bench's FB edges) and cases. It exits non-zero when Icarus cannot build, the module leaves no results, or a flag is missing for any N or case. The figures below come from `signoff sim signoff/pll.toml monitor --out build/monitor_dr18` on commit 9733347. They are from an RTL simulation in which FB is driven by the bench, so neither the loop model nor a transistor netlist is involved.

| Figure | Value |
|---|---|
| flag_above | 1 |
| flag_below | 1 |
| flag_inside | 0 |
| flag_off | 1 |
| flag_stopped | 1 |
| failures | 0 of 17 cases |
| windows | 92 |

With the duty monitor in pll_ctrl, `signoff sim signoff/pll.toml monitor --out build/dutylogic_monitor` gave the same figures, failures = 0 over the 17 cases and 92 windows, in 8.9 s of CPU.

With the pump trim in pll_ctrl, `signoff sim signoff/pll.toml monitor --out /work/runs/logic/trim_monitor` gave the same figures, failures = 0 over the 17 cases and 92 windows, in 10.3 s of CPU. Its 73 back-to-back reads came 1029 to 1032 cycles apart, 69 of them 1030, and the 1032 was in slow_30, with FB at 0.7 of REF.

All 73 back-to-back reads in that run came 1030 cycles apart. The off_frequency windows counted 1075 and 1076 (fast_5), 973 and 973 (slow_5), 1331 and 1331 (fast_30) and 717 and 716 (slow_30). The window that spans the loss of lock in lock_lost counted 1032. In stopped_in_lock the close handshake stalled 687 cycles after FB stopped (the 624 cycles left in the window and 64 of handshake) and the arming stalled 64 cycles after that. In stopped_from_start the two stalls came 1089 cycles apart.

Each check was confirmed against a copy of rtl/pll_ctrl.sv with one change, with the bench of commit 6aa38a1 run through `python3 -m pll.monitor_bench` outside the repository, and each copy failed the cases named:

| Change | Cases failed |
|---|---|
| windows only in LOCKED and dropped on leaving it, as before DR18 | 16 of 17 (all but refused_range), flag_off = 0, flag_stopped = 0 |
| windows not run in FAULT, and dropped on entering it | the four off_frequency cases and both stopped cases |
| a stall that does not set MON_FLAG | stopped_in_lock, stopped_from_start |
| no limit while arming | stopped_in_lock |
| a handshake limit of 128 cycles | stopped_in_lock, stopped_from_start |
| MON_COUNT kept on a stall | stopped_in_lock |
| a window dropped on a loss of lock | lock_lost |
| no drop on a DIV write | broken_window with div_write and handshake |
| the FB count started at 0 | 15 of 17, flag_inside = 1 |
| a read without waiting for the acknowledge to fall | 15 of 17, flag_above = 0, flag_below = 0 |
| a window of 1025 cycles (tests/faults/monitor_window_long.patch) | 16 of 17, flag_inside = 1 |

The last is the planted fault. Applied with `git apply` to a copy of commit 9733347 outside the repository, it gave flag_inside = 1 and failures = 16 (`signoff sim signoff/pll.toml monitor --out build/monitor_window_long` in that copy), so it fails the row monitor_inside.

### Open items

The ideal counts of the two candidate bands at V_MID (64 f / (N f_REF) from the committed band tables, which come from the extracted oscillator cell) put five choices within 2.5 counts of a tie. tt at N = 14 is a true tie (band 4 at 59.2 against band 3 at 68.9, 0.03 counts apart in distance). The others are ff_cold at N = 15 (band 6 at 66.2 against band 7 at 60.2, 1.60 apart), ss_hot at N = 14 (band 1 at 69.4 against band 2 at 56.8, 1.81 apart), ss_hot at N = 17 (2.37 apart) and ff_cold at N = 18 (2.33 apart). Within one count of a tie the window count's quantisation decides. model.select_band returns both bands there (tt at N = 14 of the three corners' tables, ss_cold and ss_lowrc at N = 18 and ff_hot at N = 17 of the crossings' tables), and the bench accepts either and checks V_REG against the kept band's own lock point.

The counter's saturation at 0xFFFF is not exercised by any case. It needs FB at 64 times REF, and the fastest FB in the bench is 1.3 times REF. A refused DIV write does not drop a window by design (only an accepted one restarts the sequencer), but no monitor case writes one. No case runs FB between stopped and 0.7 of REF either, so the stall bound of about 50 counts a window comes from the handshake's edge count, not from a case.
