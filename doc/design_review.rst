Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and worked from the
specification and the plan alone. The first review found DR1 to DR9, which were fixed in the plan. The
second found the cases R2-1 to R2-4, which were worked through once the blocks existed. The table keeps
the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Where that test is not built yet, the row says so and the part stands in signoff/pending.
The figures in the last column are from the schematic, in ``signoff run signoff/pll.toml`` at tt,
ss_hot and ff_cold.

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
     - I_CP fixed at 40 µA for every N
     - blocks bench prints I_CP once for all N; the bandwidth over N 14 to 18 waits for the loop model (pending: model)
   * - DR2
     - dump current into the unbuffered V_REF net put V_REF's source impedance in series with Z_f
     - blocks lock
     - dump node on the pump's own unity-gain buffer
     - row dr2_vref_move (chargepump bench, 5 % one-sided charge): V_REF moves 0.014 to 0.030 mV at the three corners
   * - DR3
     - V_MID inherited V_REF's ±18 % window
     - bandwidth, pushing, headroom
     - V_REF = VDD/2 behind a two-section filter, presets as fractions of VDD
     - rows dr3_vref_ratio_low, dr3_vref_ratio_high and dr3_vref_ripple (bias bench), preset rows of the regulator bench; the bias bench was also run at ss and -40 °C and at ff, 1.71 V and 105 °C (doc/blocks/bias.md)
   * - DR4
     - bands at V_MID spanned 1.70 to 1.95, too little for the corners
     - blocks lock at ss and ff
     - band 0 at least 2.6 times band 7, steps at most 25 %
     - rows dr4_band_span and dr4_band_step (ring bench): 2.69 to 3.02 and 19.8 to 23.4 %; the logic bench with each corner's band table is pending (logic)
   * - DR5
     - a 3-step search cannot decide FAULT at both ends
     - calibration_fault, lock
     - fourth window, REACH state, handshake time-out
     - pending: logic (the logic bench's end-band and stopped-FB cases)
   * - DR6
     - the pushing budget closed only at nominal gain
     - supply_pushing
     - budget at K_VCO VDD / f = 2.2 with 36 dB and 2 mV/V
     - pending: pushing_bench. The ring measures K_VCO VDD / f = 2.9 to 3.4 at V_MID, so the budget does not hold (pending: ring_gain, regulator_rejection)
   * - DR7
     - schematic range 500 to 800 MHz did not survive extraction
     - range rows, lock_corners
     - loaded schematic covers 450 to 960 MHz
     - rows dr7_schematic_low and dr7_schematic_high (ring bench): 107 to 256 MHz and 1199 to 2282 MHz; the extracted ring is pending (layout)
   * - DR8
     - a DIV write or a lasting loss of lock never searched again
     - relock
     - back to PRESET and SEARCH
     - pending: logic (DIV write while locked)
   * - DR9
     - V_REF's 200 µs filter outlasted the 1.6 µs BIAS state
     - wrong band at start-up
     - FAST bypasses the filter during BIAS
     - row dr9_vref_settled (bias bench): 0.07 to 0.32 % at the end of BIAS
   * - R2-1
     - the search can settle a whole band step from V_MID, where K_VCO VDD / f and the bandwidth exceed the half-step benches
     - supply_pushing, bandwidth_max
     - count the neighbouring band and keep the nearer; judge pushing and bandwidth at the V_REG where the selected band makes each N
     - not built yet: the rule stands in the pending row logic, and the pushing and model benches are pending
   * - R2-2
     - VDD ripple reached the frequency through band-switch gates driven from VDD, past the regulator and the pushing bench
     - supply_pushing
     - B0 to B2 are buffered inside the ring by inverters on V_REG, so the switch gates swing to V_REG; the ring has no VDD port
     - fixed in spice/ring.spice; the pushing bench, which must derive B0 to B2 from the rippled VDD in the heaviest band used, is pending (pushing_bench)
   * - R2-3
     - a DIV write during SEARCH left the controller in SEARCH with no fault
     - lock, calibration_fault
     - a valid DIV write returns to PRESET from every state after BIAS, and a failed final check goes to FAULT
     - not built yet: the rule stands in the pending row logic
   * - R2-4
     - the preset network could not make V_LOW, which is below V_REF
     - REACH, range_low
     - for V_LOW the divider leg at V_CP goes to VDD instead of ground
     - fixed in spice/regulator.spice; rows preset_low_ratio_low and preset_low_ratio_high (regulator bench): 0.4696 to 0.4711 of VDD; the ring bench sets every V_REG level through the preset network
