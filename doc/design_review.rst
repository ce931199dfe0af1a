Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and worked from the
specification and the plan alone. The first review found DR1 to DR9, which were fixed in the plan. The
second found the cases R2-1 to R2-4, which were worked through once the blocks existed. A third review,
held on the first transistor loop, found DR10 to DR16, and a review of the controller and the loop model
found C1 to C10. The review of the drawn oscillator cell found V1 to V4, and the review of the built specification DR18 to DR25. The tables keep the failing case, its severity, the fix or the reason for none, and the
test or run that covers it.
Where that test is not built yet, the row says so and the part stands in signoff/pending.
The figures in the last column are from the schematic, or from the extracted oscillator cell where the
row says so, in ``signoff run signoff/pll.toml`` at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - pump current scaled with N, so the bandwidth fell to 0.80 MHz at ss_hot and N = 14
     - bandwidth rows
     - I_CP independent of N; then, since a fixed 40 µA left the band search's lock points 9.6 % apart in bandwidth, a pump current set from the search: pll_ctrl's TRIM state sets I_CP = 40 µA × T / 32 from the kept band and its count at V_MID, through a five-bit trim of the pump's reference mirror (attempt 2 of doc/attempts/dr1_bandwidth.md, built)
     - rows dr1_bandwidth_spread_low and dr1_bandwidth_spread_high (blocks bench, model over N 14 to 18 and over every band and trim the controller can set, with I_CP measured at each trim): -0.52 to +0.62, +1.24 to +3.99 and -2.34 to +0.25 % at tt, ss_hot and ff_cold in the clean-clone CI run of 746e990, against -8.65 to +3.27, -9.63 and -4.77 % with a fixed T = 32 in the same run; -0.17 to +1.79 % at the four crossings (blocks bench of benches/crossings.toml, commit 549d456); `make dr1-shifts` for shifted bands; tests/test_band_search.py holds the model's (band, T) sets to pll_ctrl's in Icarus
   * - DR2
     - dump current into the unbuffered V_REF net put V_REF's source impedance in series with Z_f
     - blocks lock
     - dump node on the pump's own unity-gain buffer
     - row dr2_vref_move (chargepump bench, 5 % one-sided charge): 0.021, 0.014 and 0.030 mV at tt, ss_hot and ff_cold (branch run of d050419), with the dump buffer's input on V_REF (DR20); the earlier 0 mV came from a buffer on V_CP that left V_REF untouched
   * - DR3
     - V_MID inherited V_REF's ±18 % window
     - bandwidth, pushing, headroom
     - V_REF = VDD/2 behind a two-section filter, presets as fractions of VDD
     - rows dr3_vref_ratio_low, dr3_vref_ratio_high and dr3_vref_ripple (bias bench), preset rows of the regulator bench; the bias bench was also run at ss and -40 °C and at ff, 1.71 V and 105 °C (doc/blocks/bias.md)
   * - DR4
     - bands at V_MID spanned 1.70 to 1.95, too little for the corners
     - blocks lock at ss and ff
     - band 0 at least 2.6 times band 7, steps at most 25 %
     - rows dr4_band_span and dr4_band_step (ring bench, extracted cell): 2.62 to 2.93 and 19.6 to 22.3 %; the logic bench locks with each corner's band table
   * - DR5
     - a 3-step search cannot decide FAULT at both ends
     - calibration_fault, lock
     - fourth window, REACH state, handshake time-out
     - rows logic_bench and calibration_fault (logic bench: the end-band REACH cases, no_band_gap, fb_stopped_before_window and the stopped-FB cases)
   * - DR6
     - the pushing budget closed only at nominal gain
     - supply_pushing
     - budget at K_VCO VDD / f = 2.2 with 36 dB and 2 mV/V
     - rows supply_pushing and pushing_pad (pushing bench at the lock points of N = 14 and 18, 0.1, 1 and 5 MHz). The ring measures K_VCO VDD / f = 2.9 to 3.4 at V_MID, so the budget was rebuilt on 42 dB of rejection (DR10)
   * - DR7
     - schematic range 500 to 800 MHz did not survive extraction
     - range rows, lock_corners
     - loaded schematic covers 450 to 960 MHz
     - rows dr7_schematic_low and dr7_schematic_high and the range rows (ring bench), now on the extracted oscillator cell: 99 to 236 MHz and 1067 to 2085 MHz; the cell runs at 0.81 to 0.92 of its bare schematic; at the crossings the range rows hold, the band step reaches 26.6 % at ss and -40 °C and the span 2.44 at ff, 105 °C and 1.71 V (pending: crossings, doc/blocks/vco.md)
   * - DR8
     - a DIV write or a lasting loss of lock never searched again
     - relock
     - back to PRESET and SEARCH
     - row logic_bench (the cases of a DIV write while locked and of a lasting loss of lock)
   * - DR9
     - V_REF's 200 µs filter outlasted the 1.6 µs BIAS state
     - wrong band at start-up
     - FAST bypasses the filter during BIAS
     - row dr9_vref_settled (bias bench): 0.019, 0.057 and 0.133 % at the end of BIAS at tt, ss_hot and ff_cold in the clean-clone CI runs of c089b47 and c64558d
   * - R2-1
     - the search can settle a whole band step from V_MID, where K_VCO VDD / f and the bandwidth exceed the half-step benches
     - supply_pushing, bandwidth_max
     - count the neighbouring band and keep the nearer; judge pushing and bandwidth at the V_REG where the selected band makes each N
     - the logic bench's search cases on the three band tables; the pushing bench and the model run at the V_REG of each N's lock point (pll.model.lock_point)
   * - R2-2
     - VDD ripple reached the frequency through band-switch gates driven from VDD, past the regulator and the pushing bench
     - supply_pushing
     - B0 to B2 are buffered inside the ring by inverters on V_REG, so the switch gates swing to V_REG; the ring has no VDD port
     - fixed in spice/vco.spice (the drawn cell keeps the buffers); the pushing bench drives B0 to B2 through 1 kΩ from the rippled VDD in the band of each N's lock point
   * - R2-3
     - a DIV write during SEARCH left the controller in SEARCH with no fault
     - lock, calibration_fault
     - a valid DIV write returns to PRESET from every state after BIAS, and a failed final check goes to FAULT
     - row logic_bench (the cases div_write_in_search, div_write_in_reach, div_write_locked_ss_hot and div_write_other_states)
   * - R2-4
     - the preset network could not make V_LOW, which is below V_REF
     - REACH, range_low
     - for V_LOW the divider leg at V_CP goes to VDD instead of ground
     - fixed in spice/regulator.spice; rows preset_low_ratio_low and preset_low_ratio_high (regulator bench): 0.4696 to 0.4711 of VDD; the ring bench sets every V_REG level through the preset network
   * - DR10
     - V_REG/VDD was -32.8 dB at 5 MHz at ss_hot, so pushing reached 0.057 to 0.080 %/% with K_VCO VDD / f of 2.9 to 3.55
     - supply_pushing
     - op-amp loads and folding sinks on the first stage's common-mode node, a wider second stage, a pass device of 400/1.2 µm; design target 0.035 %/% at the pad
     - rows dr10_rejection and dr10_regulation_margin (regulator bench), supply_pushing and pushing_pad (pushing bench at N = 14 and 18, 0.1, 1 and 5 MHz), of which pushing_pad missed at ss_hot and 5 MHz (0.0532 %/% in the clean-clone CI run of c089b47) until the pad driver took lvt NMOS and a wider first stage (0.0479 %/% in that of c64558d, doc/attempts/pushing_pad.md); see doc/blocks/regulator.md and doc/blocks/pushing.md for the figures and doc/failures.md for the attempts
   * - DR11
     - V_REF moved 2.4 to 2.8 mV/V at ss_hot once the regulator and pump loaded it, against a bench that loaded it with 40 fF
     - dr3_vref_ripple, supply_pushing
     - the V_CP switch is one transmission gate with no tie to V_REF, the op-amp input pair's well is on its tail, and the pump no longer touches V_REF
     - row dr3_vref_ripple on the bias bench, which now loads V_REF with the regulator, the filter, the idle pump and the ring's current
   * - DR12
     - an unlocked ss_hot run printed a static phase error, a spur and a V_CP offset that were recorded as met
     - static_phase_error, reference_spur, vcp_offset_loop
     - the loop prints those figures and the power only from a run whose locked figure is 1
     - tests/test_loop.py feeds an unlocked run and expects none of them
   * - DR13
     - the ss_hot run was still settling at 3.6 µs, and the ff_cold run came near the 30-minute limit under load
     - lock_corners
     - each corner's run length follows the model's settling time from the run's own block figures, plus the 40-cycle window
     - rows lock_corners, vcp_offset_loop, static_phase_error and reference_spur at every corner (doc/blocks/loop.md)
   * - DR14
     - no mismatch was simulated, though the budget spends 16 ps and 15 mV on it
     - vcp_offset_pump, static_phase_error
     - the pump bench runs 10 fixed-seed samples; pump mirror units of four times the gate area and lvt NMOS switches sized against the PMOS injection
     - rows vcp_offset_pump, pump_mismatch and spe_mismatch (pump bench, 10 samples at the lock point's trim, T = 30); spe_mismatch, unmet after three attempts on the pump, is met after the fourth and fifth on the PFD's own flops and the dump buffer's input stage: 12.36 ps in the worst sample of the clean-clone CI run of 746e990 (doc/attempts/spe_mismatch.md)
   * - DR15
     - the preset settled with 1.6 to 2 µs of time constant and left V_REG 19 mV short at ss_hot at the end of PRESET
     - lock from start-up
     - 1.5 kΩ preset leg with lvt switches and a faster V_REF divider in BIAS; PRESET and REACH wait 256 cycles
     - rows dr15_preset_settled and dr15_reach_settled (regulator bench, cold start and preset change), the logic bench with the model's preset dynamics
   * - DR16
     - a quiet machine ended CI in SIGNOFF FAIL and a loaded one passed, because the ff_cold loop beat or missed an 1800 s time-out
     - every loop row at ff_cold
     - run lengths from simulated time, time-outs only as guards far above the loaded CPU time, and the choice of run fixed by corner in pll/loop.py
     - the verdict of .ci/run does not depend on CPU time; tests/test_spice.py and tests/test_loop.py
   * - DR17
     - the op-amp's folding sinks (nfet 8/0.5) put 71 nV/√Hz of flicker-dominated noise on V_REG at 1 MHz, which reaches the ring with a gain of one; random jitter 27 to 33 ps
     - random_jitter
     - lvt folding sinks and cascodes, a stronger tail and an input pair of 60/0.35 µm
     - row random_jitter (blocks bench, model estimate); attempts in doc/attempts/random_jitter.md

Controller and model review
---------------------------

The controller, its logic bench and the loop model were read, and mutated copies of the RTL were run against
the bench. The cases below were found and fixed. Each mutation named in the last column now fails its case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - Case
     - Failing case
     - Severity
     - Fix and test
   * - C1
     - reset_mid_sequence waited for REACH at ff_cold N = 15, where band 7 sat at 64.5 counts, so its reset checks never ran
     - logic_bench
     - the case starts at N = 14, where REACH is certain
   * - C2
     - the reset test looked only at the first REF edge after release, while the internal reset was still held; a flop without reset passed
     - logic_reset
     - unknown outputs are counted at each of the first 10 REF edges after release
   * - C3
     - a good window widened to 64 ± 2 and LOCKED after one good window both passed the bench
     - logic_bench
     - the bench checks LOCKED at exactly the fourth good window; FB held at 62/64 and 66/64 never locks, at 63/64 and 65/64 it does
   * - C4
     - FAULT_NOBAND from a gap between two middle bands and FAULT_NOFB by the arming time-out were never exercised
     - calibration_fault
     - cases no_band_gap and fb_stopped_before_window
   * - C5
     - DIV's comparison of all 16 bits was untested
     - logic_bench
     - 0x0030 and 0x8010 added to the refused values
   * - C6
     - the model's lock time always started at V_MID, while REACH closes the loop from V_LOW or V_HIGH
     - lock_time
     - the model starts where the controller's rule leaves V_REG
   * - C7
     - a band that cannot lock cycled between PRESET and LOCKING with no flag
     - lock
     - FAULT_NOLOCK after the fourth failed lock attempt; cases manual_band_no_lock and search_band_no_lock
   * - C8
     - LOST was not set when FB stopped while LOCKED
     - lock status
     - LOST is set on that path; case fb_stopped_in_lock
   * - C9
     - REACH was taken on a count one above 64, which sent band 7 at 0.8 % fast to V_LOW and made the path depend on FB's phase
     - lock time
     - REACH only outside 63 to 65 counts; case reach_rule_band_7
   * - C10
     - figures in doc/blocks/digital.md and doc/blocks/model.md came from runs before the band tables were regenerated
     - documents
     - every kept figure re-made from a named run

Oscillator cell review
----------------------

The drawn oscillator cell, its extraction and the benches that now simulate it were read, and the loop,
ring, logic and output benches were run on the extracted cell at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - the 20 fF wire estimate per ring node was low: the extraction puts about 73 fF on each node (35 fF of MIM plate edge to the node's own band nets, the rest tracks, drops and finger coupling)
     - range rows, lock
     - none needed in the cell: every bench simulates the extracted netlist, and the band tables and lock points are re-measured from it
     - ring bench (range rows, dr4 rows) and loop bench at the three corners on the extracted cell (doc/blocks/vco.md)
   * - V2
     - Magic extracts about 5 fF between the plates of each MIM unit while the kit's MIM model already holds a perimeter term, so that fringe is counted twice
     - range rows (pessimistic)
     - none: the error slows the ring and is on the safe side for range_high; written down in doc/blocks/layout.md
     - row drawn_top (vco bench) and the ring bench on the extracted cell
   * - V3
     - the vco bench's operating point failed at tt and ff_cold with the divider as the load, and ngspice's fallback ran for over 15 minutes
     - drawn_top
     - the bench starts from zero with n1 held low (uic), as does the output bench
     - vco bench at three corners in ``signoff run signoff/vco.toml``
   * - V4
     - logic cases held facts of the old band tables (REACH at ff_cold for N = 14, band 7 searched at N = 15), and the extracted tables put a true tie at tt for N = 14
     - logic_bench
     - REACH cases run on a scaled ff_cold table, reach_ff_cold_560 takes REACH from the table, and a band tied within one count with the lock point's band is accepted
     - logic bench, 46 cases on the extracted band tables
   * - V5
     - a band capacitor unit left unconnected in the layout (a planted slip, not a finding)
     - range rows, band_overlap
     - planted fault tests/faults/vco_band_unit_open.patch
     - the faults check of ``signoff run signoff/vco.toml`` (LVS)

The pump's dump buffer follows V_REF, as the specification asks (DR20). Its input gate is the pump's only
load on V_REF (37 to 39 fF against the bias block's 15 pF), and row dr2_vref_move reads 0.014 to 0.030 mV at
the three corners. For a while the buffer had followed V_CP, which the op-amp holds at V_REF in lock, and
dr2_vref_move then read 0 mV because no pump device touched V_REF.


Review of the built specification
---------------------------------

The built specification was reviewed on main after the frequency monitor, the flow and the datasheet had
landed: the netlists, the benches, the loop and model code, the controller, the layout script and the
pending list were read, and a clean clone, the divider and PFD benches at ss_hot, an operating point of
pll_core in pll_ctrl's OFF state and closed-loop runs on a rippled VDD were run. DR17 is the project's own
finding on the op-amp's noise (above), so these cases start at DR18. DR18 to DR25 are repaired. The
divider's dynamic state in OFF (divider_power_down) and the power-down current at the ff_hot crossing
(crossings_powerdown) stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR18
     - the frequency monitor counts only in LOCKED, so a clock that is off frequency (LOCKING, FAULT, lost lock, stopped FB) never raises MON_FLAG
     - monitor_above, monitor_below
     - windows run back to back from CLOSE on, in LOCKING, LOCKED and FAULT alike and through a failed attempt's PRESET, and are dropped only by an accepted DIV write, ENABLE low or reset; a handshake stalled for 64 REF cycles sets MON_FLAG and writes 0 to MON_COUNT
     - monitor bench (RTL in Icarus, branch run of 9733347): FB 5 % and 30 % off flags the window opened in LOCKING and the one run into FAULT (flag_off = 1, row monitor_off_frequency), FB stopped in lock or never started flags its stall (flag_stopped = 1, row monitor_stopped), the window across a loss of lock counts 1032 and flags, and windows inside the range in LOCKED do not (flag_inside = 0); 0 failures of 17 cases
   * - DR19
     - the model picks its band by continuous frequency with a strict less-than, pll_ctrl by integer counts, so at tt and N = 14 the model's figures take band 4 where the controller keeps band 3 (DR1 spread -8.64 % with band 3, not +3.4 %)
     - dr1_bandwidth_spread_low, phase_margin, bandwidth rows
     - model.search applies pll_ctrl's rule to integer window counts, and model.select_band returns every band that the floor or ceiling of each window can keep, the usual one first; the blocks and margins benches judge each figure at the worst band and print its N and band; the pushing bench takes the steepest point over those bands, the pump and loop benches the usual band
     - tests/test_band_search.py runs every committed band table at N = 14 to 18 through the model and through pll_ctrl in Icarus over the 16 floor and ceiling combinations of its windows (it fails with the old rule at tt, N = 14 and ff_hot, N = 17); blocks bench (branch runs of cdc81b9): DR1 spread -8.64 % at tt (band 3 at N = 14), -9.61 % at ss_hot and -4.76 % at ff_cold, so dr1_bandwidth_spread_low stays pending
   * - DR20
     - the dump buffer's input is V_CP and the pump's VREF port reaches a wire estimate only, so dr2_vref_move reads 0 mV by construction
     - the specification's pump, dr2_vref_move
     - the buffer's input on VREF (XMN17), sizes kept; rows dr20_dump_offset_high and dr20_dump_offset_low hold the dump node within 10 mV of V_REF over the chargepump deck's nine operating points
     - chargepump bench (branch run of d050419): -1.83 to +2.21, -1.83 to +2.16 and -1.85 to +2.41 mV at tt, ss_hot and ff_cold, dr2_vref_move 0.021, 0.014 and 0.030 mV; pump samples at tt (branch run of 09064bd): each sample's static phase error moved by -1.00 ps per mV of its V_CP offset, worst 16.73 ps (sample 1); planted fault tests/faults/dump_buffer_on_vcp.patch caught by dr20_dump_offset_low (-302 mV at tt)
   * - DR21
     - the drawn oscillator has no guard ring, and the level shifter on raw VDD sits about 10 µm from a ring column
     - random jitter and pushing on a shared substrate
     - a continuous P+ substrate ring on VSS (0.5 µm tap and li, 1.0 µm metal1) around the ring stages, their buffer copies and MIM loads, the band switches and their gate buffers, an N-well ring on VDD outside it (1.3 µm well, 0.5 µm N+ tap, 1.0 µm metal1), and the level shifter with its enable devices in its own P+ ring on VSS 2.9 µm beyond the N-well ring, its PMOS in one N-well inside a VDD tap ring (layout/vco.tcl, doc/blocks/layout.md); the nearest shifter device is 12.0 µm from a ring column
     - ``signoff run signoff/vco.toml`` (branch run of bef54cb): SIGNOFF PASS, DRC clean in both decks, LVS 68 devices and 8 ports, the planted fault caught by LVS, drawn_top 1488.0, 1052.2 and 2080.0 MHz, area 9458.3 µm² (8703.9 before); ring bench at tt on the re-extracted cell (a copy of f96318f with EN on its XVCO line): every band within 0.24 % of the cell before the rings; the range rows at three corners on the merged design come from the CI run
   * - DR22
     - in pll_ctrl's OFF state pll_core draws 417 µA at tt and 746 µA at ff_cold (the op-amp's bias string, and the level shifter, driver and divider held at their trip point by the stopped ring)
     - power in power-down
     - EN turns the op-amp off through switches in gate paths only (the foot diode's, the cascodes' and XM9's gates parted and held at VSS, bias_p and the common-mode node lifted to VDD), a PMOS holds the pass gate at VDD, and the oscillator cell's enable opens the level shifter's feedback and grounds its input, so CLK rests at VSS; row powerdown_supply (at most 10 µA at every corner)
     - powerdown bench (pll/powerdown.py, tests/test_powerdown.py; an operating point of pll_core in OFF with each block on its own supply source, REF static at both levels; clean-clone CI run of 47bcc06, extracted cell): 0.028, 0.256 and 4.72 µA at tt, ss_hot and ff_cold, against 453.9, 360.4 and 769.9 µA on cf810d0 (schematic); the op-amp, regulator, bias and ring benches within 0.6 % of cf810d0 and ec9b7e0 (doc/blocks/regulator.md); at ff_cold 4.71 µA is the divider's floating flops (divider_power_down), and at the ff_hot crossing the core draws 12.35 µA (crossings_powerdown)
   * - DR23
     - one clean-clone .ci/run spent about 25,000 s of CPU (84 minutes on 8 cores, about 3.5 hours on 2), and a loaded machine pushed the pushing bench's tt point at 100 kHz past its 45-minute guard
     - every landing from a 2-core machine
     - KLU in the transient decks where it measured faster; an extracted oscillator with parallel fingers merged (37 MOSFETs for 70); the loop bench on the small-signal block figures alone; the planted R2 slip on the short margins bench; the pushing bench at the steeper lock point with a 2.01 µs window at 100 kHz; the regulator's cal release as its own deck; each guard at least three times its bench's CPU
     - doc/blocks/measure.md (Sign-off CPU) gives each lever's CPU and figures before and after, and the README the CPU of every bench and fault in the clean-clone CI run of 42cf019: 17,741 s in all against about 25,000 s, with every guard at least three times its bench's CPU. With the duty monitor the clean-clone runs of bf1b16b and ec187c4 spent 9,578 s and 11,028 s on the same design, against 15,708 s in that of 5ada80d, so the total moves with the machine's load and stays above the 10,000 s asked for (ci_cpu in signoff/pending, doc/attempts/ci_cpu.md)
   * - DR24
     - model_agreement compared the acquisition from the preset band, whose 2 ns pump pulses take the op-amp out of its linear range, where the specification asks for the response to a phase step
     - model_agreement
     - after the in-lock window REF steps by 200 ps, and the model, started in its own lock with the transistors' first error, is compared over its settling time from the step; the acquisition stays as the project's row model_agreement_acquisition
     - loop bench at three corners, rows model_agreement and model_agreement_acquisition (doc/blocks/loop.md); in the clean-clone CI run of 42cf019 the phase step gives 4.08, 4.02 and 8.39 % at tt, ss_hot and ff_cold, and the acquisition 14.33, 18.27 and 20.80 %; with the model's large-signal path from the loop bench's area run (attempt 4 of doc/attempts/model_agreement.md) the clean-clone CI run of 746e990 gives 10.38, 6.73 and 9.18 % on the phase step and 1.50, 12.09 and 8.86 % on the acquisition
   * - DR25
     - the model's supply jitter (25.3 ps p-p at tt for 20 mV) is about half of what the closed transistor loop shows for a 20 mV, 1 MHz VDD ripple at tt
     - supply_jitter (stretch)
     - the divider's delay from CLK to FB, the PFD's FB-to-DN less REF-to-UP delay and the pump's current difference over the reset width on raw VDD, each from its own short run in the blocks bench's noise step (64.6 s of CPU a corner together), passed to the pad through T/(1+T); the figure at 1 MHz and each path's share are printed
     - the supply_ripple bench (``make supply-ripple``, no rows, outside CI; branch run of a29c908, transistor loop at tt, N = 18) gives a 48.96 ps p-p tone in the pad's time-interval error for 20 mV at 1 MHz, and the blocks bench at tt (branch run of 905bad0) gives 43.98 ps at N = 18 (10.2 % low), against 22.57 ps with the three earlier paths alone; on the circuits of the clean-clone CI run of d293831 the transistor run (commit a3168b2) gives 47.27 ps and the CI run's model 43.08 ps (8.9 % low); doc/blocks/model.md

Two faults of the loop bench were found on the way. Its deck started the band capacitors on open switches
from the operating point, so the ring drifted as they were pumped up and the loop tracked the drift with a
phase error of its own: at ss_hot the static phase error read -41.5 ps, of which 26 ps was that tracking,
and the error after a phase step settled 17 ps from where it had been. The plates now start where the
pumping stops, as in the pushing bench, and the ring's offset in pll_core fell from 1.6 mV to 0.2 mV at tt
(doc/blocks/loop.md). The regulator bench carried the ring copy of its cal-release transient in every
transient of its deck, which cost three quarters of its CPU (doc/blocks/regulator.md).

Planted faults
--------------

Each planted fault is a slip that a designer could make, held as a patch under tests/faults/ that the sign-off
applies to a copy of the project. The product keeps no switch for any of them. The figures in the last column
come from the faulted runs named there. The clean-clone CI run of commit 47bcc06 caught all five: margins_bandwidth_max at 3.006 to 3.244 MHz, dr3_vref_ratio_low at 0.4737, monitor_inside at 1 and dr20_dump_offset_low at -257 to -347 mV in the faults check of ``signoff run signoff/pll.toml`` (115 s, against 1754 s when the R2 slip reran the blocks bench), and LVS in that of ``signoff run signoff/vco.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Case
     - Slip
     - Row that catches it
     - Faulted run
   * - F1
     - the second half of R2 (XR2b) left out of spice/loop_filter.spice, so R2 is 4.0k
     - margins_bandwidth_max (model)
     - tests/faults/loop_filter_r2_half.patch, margins bench: bandwidth_max_mhz 3.244, 3.100 and 3.006 MHz at tt, ss_hot and ff_cold against 2.5 in the faults check of the clean-clone CI run of 47bcc06 (3.249, 3.107 and 3.007 MHz in that of d293831, 3.083 MHz at tt in that of 42cf019, before band 3 at tt, N = 14 was judged as well); the blocks bench gave 3.078, 3.099 and 3.009 MHz on the same slip when it was the caught bench. R2b written with R1's length (1.34k in all) was tried first and moved phase_margin out only at ff_cold (41.4°), with 50.6° at ss_hot, so the half left out was kept
   * - F2
     - the lower V_REF divider resistor in spice/bias.spice drawn l=405 instead of l=450
     - dr3_vref_ratio_low
     - tests/faults/vref_divider_short.patch, bias bench: V_REF at 0.4737 of VDD at every corner against 0.495. The dump buffer's input taken from the dump node was tried first and moves no row, because no pump device touches V_REF (dump_offset_mv -874 mV at tt, which no row judges)
   * - F3
     - the frequency monitor's window one REF cycle too long (1025)
     - monitor_inside
     - tests/faults/monitor_window_long.patch, monitor bench: flag_inside = 1 and failures = 16 on a patched copy of 9733347 (``signoff sim signoff/pll.toml monitor``)
   * - F4
     - one band capacitor unit of n2 left off its switch in layout/vco.tcl
     - lvs of signoff/vco.toml
     - tests/faults/vco_band_unit_open.patch (case V5)
   * - F5
     - the dump buffer's input (XMN17) wired to VCP in place of VREF
     - dr20_dump_offset_low
     - tests/faults/dump_buffer_on_vcp.patch, chargepump bench on a patched copy (branch run of f04b3a9): dump_offset_low_mv -302, -257 and -347 mV at tt, ss_hot and ff_cold
