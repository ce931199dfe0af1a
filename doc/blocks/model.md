# Loop model

The loop model (pll/model.py) advances the whole loop one reference period at a time. Within a period the pump current is constant between events (the REF edge, each FB edge and the end of the PFD reset), so the filter and regulator state is carried from event to event by the exact solution of its linear equations, and the oscillator's cycles are counted to N for each FB edge. The model takes every parameter from the blocks bench at the same corner in the same run, and it serves four users: the blocks bench's loop rows, the transistor loop's settling time and comparison, the logic bench through SampledLoop, and the noise estimate through open_loop_gain. Every figure on this page is a model figure.

## Equations

The PFD is tristate. A REF edge sets UP and an FB edge sets DN, and when both are set they clear after the reset width w. An edge that reaches a flop already set is lost, and an edge during the reset is ignored, so the detector's range is ±2π and beyond it the error wraps while its sign is kept. The phase error is the FB edge time minus the REF edge time (positive when FB is late).

UP and DN are crossed at the pump because the op-amp integrator inverts. The current into V_CP is

    i = I_up · DN - I_dn · UP

so a late FB sinks charge from V_CP, which raises V_REG and the frequency. For an error e > 0 one period carries Q = I_up w - I_dn (e + w). With unequal currents the loop settles at e0 = (I_up - I_dn) w / I_dn, on the side that puts the stronger current's reset pulse against the weaker current's error pulse, and the small-signal pump gain is min(I_up, I_dn).

The filter Z_f = (R2 + 1/sC2) || (R1 + 1/sC1) sits between V_CP and V_REG, and the forward path from V_CP to V_REG (op-amp, pass device and ring load) is A(s) = A0 / ((1 + s/ω1)(1 + s/ω2)), inverting. With the capacitor voltages u1 and u2 and the pole states y1 and y2 as the state:

    d = V_CP - V_REG = (i + u1/R1 + u2/R2) / (1/R1 + 1/R2)
    u1' = (d - u1) / (R1 C1)        u2' = (d - u2) / (R2 C2)
    y1' = ω1 (V_CP - V_REF - y1)     y2' = ω2 (y1 - y2)
    V_REG = V_MID - A0 y2

so V_REG(s) = V_REF - I(s) Z_f(s) A/(1 + A), which becomes V_REF - I Z_f for a large A0. V_CP sits at V_REF when V_REG sits at V_MID, and a lock elsewhere moves V_CP by (V_MID - V_REG)/A0, well under a millivolt. With i constant over a segment of length t, the state x = (u1, u2, y1, y2) obeys x' = A x + g i + h, and with A = V Λ V⁻¹

    x(t) = V [e^(Λt) V⁻¹ x(0) + φ1(Λ, t) V⁻¹ (g i + h)]
    ∫ V_REG dt = V_MID t + c V [φ1(Λ, t) V⁻¹ x(0) + φ2(Λ, t) V⁻¹ (g i + h)]

with φ1 = (e^(λt) - 1)/λ and φ2 = (e^(λt) - 1 - λt)/λ² (their series near λ = 0, since the filter's charge is a pure integrator). This is the zero-order hold of each charge pulse, exact over the period, and test_model.py checks it against a fine-step integration.

The oscillator runs at f(band, V_REG), the parabola through the band's three measured points, linearised about V_REG at the start of each segment, so the ring cycles in a segment are f(v0) t + K_VCO(v0) ∫ (V_REG - v0) dt. The divider puts an FB edge at every N ring cycles, found by Newton steps on that count. V_REG is bounded by ground and by the dropout ceiling V_REG,max, where the op-amp states are held at the rail.

The continuous-time check is the same loop averaged:

    T(s) = (I_CP / 2π) (2π K_VCO / s) Z_f(s) A/(1 + A) / N · e^(-sT/2)

with I_CP = min(I_up, I_dn) and half a reference period of sampling delay. The phase margin is read at |T| = 1 and the bandwidth at the closed-loop -3 dB point of T/(1 + T). `python3 -m pll.model design [KVCO_MHZ_PER_V]` prints the design table of the bare pump, filter and oscillator at N = 18.

The lock criterion is that of the transistor loop: each FB edge is paired with its nearest REF edge, and the loop is locked when each of the last 40 reference cycles has one FB edge, with the errors within 20 ps peak to peak and a mean of at most 100 ps.

The trajectory that `simulate` returns is the PFD's own: its edges are paired by count from the first REF edge, as the tristate PFD pairs them, so the phase error may run past half a reference period during acquisition and up to a full period either way. An edge that arrives while its own side already waits, or inside the reset, is lost to the PFD, and `simulate` counts these slips. `pfd_errors` applies the same rule to the transistor loop's edges.

### Pulse response of the regulator

The forward path A(s) is measured in small signal, and the regulator departs from it on the long pump pulses of acquisition. The blocks bench therefore also measures the proportional resistance R_p of pump, filter and regulator together on trains of pump pulses, with FB late and with FB early by 1, 3 and 6 ns (pulse_rp_ohm_late_1ns ... pulse_rp_ohm_early_6ns). In a steady train each pulse of charge Q steps V_REG by s = Q / C with C = C1 + C2, and the mean of V_REG over each reference period sits Q R_p / T above the charge's own staircase. `pulse_resistances` takes R_p from those means, and `linear_pulse_means` drives the Filter above with the bench's own sequence, so that the same analysis gives the linear model's R_p,lin. What the regulator adds is

    ΔR_p(e) = R_p(e) - R_p,lin(e)

on each side. At each comparison of error e the model adds to the ring's count

    Δn = K_VCO(V_REG) ΔR_p(e) Q(e),    Q(e) = I_dn e for e > 0, I_up e for e < 0

which is the extra area ΔR_p Q of V_REG turned into ring cycles. ΔR_p is interpolated linearly on |e| between the bench's offsets, falls to zero at e = 0 and is held beyond 6 ns. Note that the area is added at once, while on the chip it builds up over the 15 ns or so after the pulse, before the next FB edge.

The term moves only the trajectory (`simulate`, `settling_cycles` and `lock_time`). The phase margin, bandwidth, peaking and the noise estimate stay on T(s) above, because in lock the pulses are the reset width and the small-signal figures hold there. LoopParameters without pulse figures (`LoopParameters.nominal`, the logic bench, and `parameters_from_blocks(figures, pulse=False)` in the loop bench and the margins bench) have no such term.

### Area of V_CP - V_REF after a comparison

The loop bench carries the same departure into its acquisition comparison in another form. The op-amp pulls the pass gate down more weakly than it pulls it up, so V_CP recovers more slowly from a dip below V_REF than from a rise above it, and every pump pulse of a nanosecond or more leaves a net negative area of V_CP - V_REF behind it, whichever way it pushed. The linear forward path leaves almost none (the static (V_MID - V_REG)/A0 of a 10 mV step of V_REG comes to about 0.2 mV ns a period), and V_REG = V_CP - (V_CP - V_REG), where the second term is the filter's and follows the charge, so V_REG carries the whole area on top of the linear filter. The loop bench's area run (`blocks.area_figures`, doc/blocks/measure.md) measures it for one comparison with FB late or early by 0.5, 1, 2, 4 and 8 ns (vcp_area_mv_ns_late_500ps ... vcp_area_mv_ns_early_8000ps), and these become vcp_area_widths_s, vcp_area_late_vs and vcp_area_early_vs. At each comparison of error e the model adds to the ring's count

    Δn = K_VCO(V_REG) A(e)

with A taken from the late table for e > 0 and the early one for e < 0. A is interpolated linearly on |e| between the widths and held beyond 8 ns, which is longer than any error of an acquisition from the preset (at most 6 ns at ff_cold). Below 0.5 ns it falls as e², as the rectified part of any smooth response does, to none at e = 0. The area deck's own shorter pulses support this: at ff_cold an early FB of 0.1, 0.2 and 0.3 ns left -0.6, -2.5 and -5.7 mV ns against -0.58, -2.3 and -5.2 mV ns from the square law on the -14.5 mV ns at 0.5 ns of the same run (/work/runs/acq/area3_ff_cold, the deck with widths of 0.1 to 0.7 ns, schematic). A late FB of 0.2 and 0.3 ns left -1.6 and -3.1 mV ns against -1.1 and -2.4 mV ns from the law. As with the pulse term, the area is added at once, while on the chip it builds up over the 10 to 30 ns after the pulse.

The fall of CAL leaves an area of its own. The loop deck and the area run both leave the preset after 60 to 85 ns, while the regulator is still settling from its operating point, and V_CP then sits above its rest for the first two or three periods. The area run measures this as vcp_area_mv_ns_release, which becomes vcp_area_release_vs. `SampledLoop.release`, which CAL's fall and the start of `simulate` both call, puts the filter at rest at V_REG and holds the release area for the next comparison, which adds K_VCO times it to the ring's count. In the chip CAL lasts through the band search, for microseconds, so the preset has settled when CAL falls.

Only `loop.large_signal` gives these figures, for the acquisition comparison (model_error_acquisition_pct). The loop bench's run length, its phase-step comparison and every other user keep the small-signal parameters, and `small_signal` removes them. The phase step's errors lie below 0.2 ns, where the square law is an extrapolation. With the comparison areas the step comparison would move from 4.2 to 6.2 % at tt, from 8.0 to 7.9 % at ss_hot and from 10.4 to 13.1 % at ff_cold (recomputed from the loop runs of doc/attempts/model_agreement.md, attempt 4), because at tt and ff_cold the transistor loop's first cycles after the step are slower than the small-signal model's and the areas speed the model up. The pulse tables and the area figures describe the same departure, so LoopParameters refuses both at once.

## Control inputs

SampledLoop.reference_cycle takes pll_core's input levels for one reference period and returns the FB rising edges inside it, measured from the REF edge that starts it.

| Inputs | Action |
|---|---|
| EN low | V_REG falls to 0, FB stops, the divider restarts |
| CAL high | V_REG relaxes to the preset that P1 P0 select (00 V_MID, 01 V_LOW, 10 V_HIGH) with tau_preset_s, the pump dumps, the filter follows V_REG with V_CP at V_REF |
| CAL low, PUMP_EN high | PFD, pump, filter and regulator as above |
| CAL low, PUMP_EN low | V_REG holds |

P1 P0 = 11 selects no preset leg and is refused. FAST moves only the bias filter and has no effect in the model. Below 0.9 V_LOW the ring is not counted (the band table does not reach there) and above 1.05 V_HIGH its frequency is held at that point.

## Parameters

Every parameter comes from the blocks bench (`python3 -m pll.bench blocks`, run by `signoff sim signoff/pll.toml blocks --corner X`) at the same corner and in the same run, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with nothing cached.

| Parameter | Figure | Measurement |
|---|---|---|
| I_up, I_dn | icp_up_ua, icp_dn_ua | pump with V_CP held at the bias cell's own V_REF, UP alone then DN alone |
| R1, C1, R2, C2 | filter_r1_ohm ... filter_c2_f | two series RC branches fitted to the loop_filter cell's admittance (AC, 1 kHz to 1 GHz) |
| A0, ω1, ω2 | regulator_gain_db, regulator_pole1_hz, regulator_pole2_hz | the regulator opened at V_CP with V_REG servoed to V_MID and the ring's current as its load: -V_REG/V_CP, its -3 dB point and its -135° point |
| w | pfd_reset_ps | PFD with REF and FB in phase through 50 Ω with 100 ps edges, driving the pump's switch gates as in pll_core: overlap of UP and DN in the second cycle |
| V_LOW, V_MID, V_HIGH, V_REF | vreg_low_v, vreg_mid_v, vreg_high_v, vref_v | operating points of the regulator in CAL with each preset, the filter and a ring equivalent, V_REF from the bias cell |
| tau_preset_s | tau_preset_us | the same regulator stepped from V_MID to V_HIGH: slope of log of the remaining step from 60 % to 3 % |
| V_REG,max | vreg_max_v | the regulator with V_CP at ground and twice the V_MID ring current |
| R_p late and early at 1, 3 and 6 ns | pulse_rp_ohm_late_1ns ... pulse_rp_ohm_early_6ns | pll_core with the divider cut from FB, REF and FB from the testbench: trains of six pump pulses after three periods in phase, in the band nearest 720 MHz at V_MID (see doc/blocks/measure.md) |
| area of V_CP - V_REF, late and early, at 0.5, 1, 2, 4 and 8 ns (loop bench only) | vcp_area_mv_ns_late_500ps ... vcp_area_mv_ns_early_8000ps | bias, pump, regulator, filter and the ring in the preset band from the CAL preset at V_MID, the pump's switches driven as the PFD drives them, one comparison out of phase between periods in phase (see doc/blocks/measure.md) |
| area of V_CP - V_REF after the fall of CAL (loop bench only) | vcp_area_mv_ns_release | the same run, from the fall of CAL to its sixth period in phase |
| f(band, V_REG) | ring_{low,mid,high}_f_mhz_bK | the eight rings, each with its level shifter, driver and 1 pF pad, at V_MID and 5 % either side |
| band, V_REG, K_VCO at lock | lock_band_nN, lock_vreg_v_nN, kvco_mhz_per_v_nN; lock_band_other_nN, lock_vreg_v_nN_bK, kvco_mhz_per_v_nN_bK | every band the search can keep at V_MID for N = 14 to 18, then rings of each at its lock V_REG ± 10 mV, all rings of a level in one deck; the usual band carries the plain names, and a second band the names with its number |

The loop bench's comparisons move the band table's levels by the ring's offset in pll_core, which its own CAL run measures (`loop.ring_offset`, doc/blocks/loop.md). The blocks bench's own rows use the ring bench's table as it stands.

The margins bench (`python3 -m pll.bench margins`, `blocks.margin_figures`) computes the same phase margin and bandwidths from the pump currents, the op-amp's and the filter's ac and K_VCO measured at the lock points that the committed band table of the corner gives (tests/cases/band_table_CORNER.csv), with the op-amp loaded by the largest lock-point ring current. It runs the rings of two decks and no noise, pulse or preset run, so a circuit slip that moves these figures is caught in a few minutes (rows margins_phase_margin, margins_bandwidth_min and margins_bandwidth_max, and the planted fault F1).

## Band choice

The band search is modelled on integer window counts, as pll_ctrl runs it (model.search, doc/blocks/digital.md). Three binary steps keep the slowest band that counts at least 64 at V_MID, a fourth window counts that band again, and the next slower band, counted below 64 in a binary step, is kept only when its distance from 64 is strictly smaller. A band that runs at f counts the floor or the ceiling of 64 f / (N f_REF) in a window, as FB's phase at the window decides. model.search_outcomes tries both in each of the four windows, and model.select_band returns every band that one of the 16 combinations keeps. The usual band, the one kept over the larger share of phases when each window's phase is uniform and independent, comes first. Away from a tie the set holds one band. Near a tie it holds two, as at tt, N = 14 on the committed table, where band 3 counts 68.9 and band 4 counts 59.2 and band 4 is kept only when they fall as 69 and 60 (a share of 0.13).

The blocks and margins benches measure K_VCO at the lock point of every band in the set, and model.figures judges each figure at the worst band. phase_margin_deg, bandwidth_min_mhz and bandwidth_max_mhz come with the N and band that gave them (phase_margin_n, phase_margin_band and so on), and lock_time_us with lock_time_n and lock_time_band. bandwidth_spread_pct, the DR1 figure, is the pair of bands at N = 14 and N = 18 whose spread lies farthest from zero, named by bandwidth_spread_band_n14 and bandwidth_spread_band_n18, with bandwidth_spread_low_pct and bandwidth_spread_high_pct the least and greatest spread over the pairs. The noise estimate runs every lock point, names a second band's jitter random_jitter_nN_bK_ps and the worst point's band noise_worst_band.

The other users take one band each. The pushing bench runs the point with the largest K_VCO VDD / f over every band that the search can keep at N = 14 and N = 18, which costs no run. On the committed tt table that moves it from N = 18 in band 2 (3.23) to N = 14 in band 3 (3.57). The pump bench and the loop bench run the usual band, because a second band would double a bench whose rows do not hang on the band (the pump) or a transient of about 2000 s (the loop). The logic bench accepts any band of the set.

The margins and bandwidths use the measured K_VCO at each lock point, and the settling runs use the parabola.

The blocks bench on commit cdc81b9 (`signoff sim signoff/pll.toml blocks --corner CORNER --out build/blocks_CORNER`, extracted oscillator cell, schematic of every other block, model figures) finds bands 3 and 4 at N = 14 at tt on its own rings, and one band at every other N and corner. The figures below are from those runs, each with the N and band it came from. The margins bench on the same commit at tt (build/margins_tt, committed band table) gives the same pairs, with a spread of -8.65 %.

| Figure (model) | tt (build/blocks_tt) | ss_hot (build/blocks_ss_hot) | ff_cold (build/blocks_ff_cold) |
|---|---|---|---|
| bands kept, N = 14 to 18 | 3 or 4, 3, 3, 2, 2 | 1, 1, 1, 0, 0 | 7, 6, 6, 5, 5 |
| lock point at N = 14 | band 3: 1.131 V, 1136.1 MHz/V; band 4: 1.211 V, 988.9 MHz/V | 1.067 V, 1137.9 MHz/V | 1.224 V, 981.7 MHz/V |
| phase_margin_deg | 60.0 (N = 14, band 4) | 63.1 (16, 1) | 55.5 (18, 5) |
| bandwidth_min_mhz | 1.407 (14, 4) | 1.319 (16, 1) | 1.480 (18, 5) |
| bandwidth_max_mhz | 1.592 (14, 3) | 1.485 (14, 1) | 1.589 (15, 6) |
| bandwidth_spread_pct (DR1) | -8.64 (band 3 at 14, band 2 at 18) | -9.61 | -4.76 |
| bandwidth spread over the pairs | -8.64 to +3.40 | | |
| lock_time_us | 3.80 (14, 4) | 4.15 (14, 1) | 3.68 (18, 5) |
| random_jitter_ps (model estimate) | 7.31 (14, 3; 6.92 in band 4) | 9.21 (14, 1) | 5.41 (15, 6) |
| supply_jitter_pp_ps | 25.3 | 38.5 | 39.4 |
| cpu_s of the bench | 1466 | 1141 | 1378 |

The CPU times are from a machine at a load of 4 to 6.

The second band adds one ring to each of the two lock decks and one noise point. Rerun alone on this machine at a load of about 4, the lock decks took 16.7 and 23.3 s of CPU with six rings against 12.7 and 18.8 s with five, about 4 s a deck, and the noise point's four decks took 26.3 s, so a tie adds about 35 s to the blocks bench and 8 s to the margins bench.

## Pump trim

The loop's unity-gain frequency follows I_CP K_VCO R2 / N, and the band search leaves each N at a place of its own inside its band, so with a fixed I_CP the bandwidth at N = 18 missed that at N = 14 by up to 9.6 % (doc/attempts/dr1_bandwidth.md). pll_ctrl now sets I_CP = 40 µA × T / 32 once the search ends, from the kept band and the count that band gave at V_MID:

    T = round(8 W_band / c),  held to 16 to 47

With K_VCO nearly constant inside a band, K_VCO / f at the lock point is the band's own K_VCO / f at V_MID times c / 64, and W_band (model.TRIM_WEIGHTS, in eighths of a step) is K_VCO / f at V_MID of band 3 over that of the band. model.trim is the controller's rule in integers, model.counted_search gives the count that the controller takes (the fourth window's, or the slower band's from its binary step where that band is kept), and model.trim_outcomes returns every (band, T) that the search can set over FB's phases with its share. tests/test_band_search.py holds the model and pll_ctrl in Icarus to the same (band, T) sets on every committed band table.

The blocks bench measures I_UP and I_DN at every T (icp_up_ua_tT, icp_dn_ua_tT, doc/blocks/pump.md), and model.figures judges each band that the search can keep at every T that it can set there, with the pump currents measured at that T (model.trimmed). A row is named by N, band and T (bandwidth_mhz_nN_bK_tT, phase_margin_deg_nN_bK_tT), and each worst figure names its trim (phase_margin_trim, lock_time_trim, bandwidth_spread_trim_n14 and _n18). The blocks bench also prints the same figures of an untrimmed pump, every point at the measured T = 32 current (untrimmed_bandwidth_spread_low_pct and so on). The noise estimate takes every (N, band, T): the ring and V_REG noise of a band's lock point serve all its trims, while the pump's current noise is simulated at each T that occurs and shaped with that T's current. The loop and supply-ripple benches run pll_core at the T that the controller sets with the preset band at 720 MHz over most FB phases (model.usual_trim), with the model's pump current measured at that T in the same run, and the pump and pushing benches take the usual T of their own lock points.

The blocks bench on commit a38decd (`signoff sim signoff/pll.toml blocks --corner CORNER --out /work/runs/lead/blocks1_CORNER`, extracted oscillator cell, schematic of every other block, model figures) gives:

| N | tt band, T: bandwidth (MHz) | untrimmed | ss_hot band, T: bandwidth | untrimmed | ff_cold band, T: bandwidth | untrimmed |
|---|---|---|---|---|---|---|
| 14 | 3, 30: 1.500; 4, 34: 1.483 | 1.590; 1.407 | 1, 31: 1.440 | 1.484 | 7, 32: 1.554; 7, 31: 1.514 | 1.554 |
| 15 | 3, 32: 1.498 | 1.498 | 1, 33: 1.437; 1, 34: 1.478 | 1.396 | 6, 31: 1.547; 6, 30: 1.506 | 1.588 |
| 16 | 3, 34: 1.494 | 1.417 | 1, 35: 1.432; 1, 36: 1.470 | 1.318 | 6, 33: 1.538 | 1.499 |
| 17 | 2, 31: 1.485; 2, 32: 1.527 | 1.527 | 0, 33: 1.461 | 1.419 | 5, 31: 1.518; 5, 32: 1.558 | 1.558 |
| 18 | 2, 33: 1.493 | 1.453 | 0, 35: 1.458; 0, 36: 1.498 | 1.341 | 5, 33: 1.517 | 1.480 |
| DR1 spread, lowest and highest (%) | -0.52, +0.62 | -8.65, +3.27 | +1.24, +3.99 | -9.63 | -2.34, +0.25 | -4.77 |
| phase margin, worst (°) | 60.7 (14, 4, 34) | 60.0 | 63.8 (16, 1, 35) | 63.1 | 55.8 (15, 6, 30) | 55.5 |
| lock time, worst (µs) | 3.70 | | 4.08 | | 3.25 | |
| random jitter, worst (ps rms, model estimate) | 7.57 (14, 3, 30) | | 9.35 (14, 1, 31) | | 5.62 (15, 6, 30) | |
| supply jitter (ps p-p) | 46.2 | | 55.0 | | 57.8 | |

The usual trim comes first at each N. The remaining spread is the trim's step of 1/32 (T from floor or ceiling counts can differ by one step, as at tt, N = 17), the count's own step of 1/64 and the spread of W_band over the corners (1.6 % for band 1). The random jitter rises by 0.2 ps at each corner, because the trim lowers I_CP where the count is high (T = 30 and 31 at the worst points), which raises the pump's and R2's share.

The margins bench on the same commit at tt (/work/runs/lead/margins1_tt, committed band table) gives 60.6°, 1.484 to 1.528 MHz.

`make dr1-shifts` (pll/shifts.py) estimates how the trim holds when the bands move: every band's frequency and K_VCO move by a common factor from 0.85 to 1.20 in steps of 0.01 (K_VCO / f unchanged), the shifts that keep every target inside bands 0 to 7 without REACH are kept, and the DR1 spread is taken with the controller's rule, with and without the trim, on the parameters, trim currents and rings (V_MID and half a band step either side) of a blocks run at each corner. On the blocks runs above:

| Corner | shifts | outside ±5 % with the trim | spread with the trim (%) | outside ±5 % untrimmed | spread untrimmed (%) |
|---|---|---|---|---|---|
| tt | 36 | 0 | -3.90 to +4.36 | 19 | -9.05 to +4.90 |
| ss_hot | 23 | 0 | -3.98 to +4.49 | 18 | -9.91 to +4.74 |
| ff_cold | 17 | 0 | -3.12 to +2.63 | 7 | -11.64 to +9.34 |

It is an estimate on the model and the corner's own rings, not a row.

## Band tables

tests/cases/band_table_tt.csv, band_table_ss_hot.csv and band_table_ff_cold.csv hold every band's frequency at V_LOW, V_MID and V_HIGH and the preset time constant for the logic bench and the other users of SampledLoop. They are generated by

    signoff sim signoff/pll.toml ring --corner X --out build/model/ring_X
    python3 -m pll.band_generator build/model/ring_X tests/cases/band_table_X.csv

The frequencies and preset levels are read from the ring bench's log (band_k lines and vreg_low_v, vreg_mid_v, vreg_high_v). tau_preset_s is measured by the generator itself with the blocks bench's preset transient (V_MID to V_HIGH), run on the models and cells of the same ring run. The first line of each file names the command and the run. The committed tables name `python3 -m pll.bandtable`, where the same generator was kept until pll/bandtable.py was reduced to the table itself, so that it imports no other module of the project.

## Parameters at the corners

From the blocks runs below (schematic blocks with junction areas and estimated wire loads).

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| I_up / I_dn (µA) | 39.99 / 40.19 | 33.67 / 33.77 | 48.92 / 49.34 |
| R1, C1 | 2.01 kΩ, 4.01 pF | 2.28 kΩ, 4.49 pF | 1.75 kΩ, 3.56 pF |
| R2, C2 | 2.00 kΩ, 199.8 pF | 2.29 kΩ, 223.2 pF | 1.73 kΩ, 177.5 pF |
| A0 (dB), first pole, second pole | 61.8, 83.8 kHz, 60.5 MHz | 61.1, 65.3 kHz, 47.3 MHz | 62.4, 124 kHz, 78.1 MHz |
| reset width w (ps) | 242 | 309 | 196 |
| V_LOW, V_MID, V_HIGH (V) | 0.846, 1.171, 1.441 | 0.804, 1.113, 1.370 | 0.888, 1.229, 1.514 |
| tau_preset (µs) | 0.729 | 0.967 | 0.541 |
| V_REG,max (V) | 1.729 | 1.643 | 1.815 |

| N | tt band, V_REG, K_VCO | ss_hot band, V_REG, K_VCO | ff_cold band, V_REG, K_VCO |
|---|---|---|---|
| 14 | 4, 1.172 V, 1054 MHz/V | 2, 1.133 V, 1048 MHz/V | 7, 1.186 V, 1051 MHz/V |
| 15 | 4, 1.210 V, 1056 MHz/V | 1, 1.060 V, 1223 MHz/V | 7, 1.224 V, 1047 MHz/V |
| 16 | 3, 1.160 V, 1221 MHz/V | 1, 1.092 V, 1228 MHz/V | 6, 1.205 V, 1155 MHz/V |
| 17 | 3, 1.193 V, 1223 MHz/V | 1, 1.125 V, 1232 MHz/V | 6, 1.240 V, 1150 MHz/V |
| 18 | 2, 1.135 V, 1416 MHz/V | 1, 1.157 V, 1231 MHz/V | 5, 1.209 V, 1285 MHz/V |

The lock points above use the ring table of each blocks run, which holds the bands at V_MID and half a band step either side. At ss_hot, N = 15, those rings put band 1 and band 2 at 662.6 and 537.0 MHz at V_MID, 62.6 and 63.0 MHz from 600 MHz, so lock_point keeps band 1. The committed band table (tests/cases/band_table_ss_hot.csv, from the ring bench) has them at 675.2 and 547.9 MHz, 75.2 and 52.1 MHz from 600 MHz, and lock_point on it keeps band 2 at 1.171 V with the parameters of the same blocks run. The logic bench locks in band 2 on that table. The two ring runs differ by about 2 %, so at this N the band depends on the table and, in the chip, on one count of the fourth window.

## Lock time and initial phase

lock_time_us is the worst over N = 14 to 18, and over the bands that the search can keep, of the time from the loop closing to the lock criterion. The loop closes where the controller leaves V_REG (close_levels in pll/model.py). That is V_MID, except where the end band counts 66 or more (band 7) or 62 or less (band 0) at V_MID, when the search goes through REACH and the loop closes from V_LOW or V_HIGH. Where the ideal count lies within one count of that rule, FB's phase decides, so both starts are run. CLOSE does not align FB with REF, so each start is run with FB 10 ns early, in phase and 10 ns late, and the slowest counts. The frequency error at V_MID is up to half a band step and at a REACH preset up to a whole step, so the loop first slews its phase and then settles with the zero's time constant.

The figures need the band at the REACH preset, which the ring table of the blocks bench does not reach (it stops at 0.9 of V_MID less half a step, 1.049 V at ff_cold against V_LOW of 0.888 V). lock_time then fails rather than start from V_MID, so the blocks bench at ff_cold stops at N = 14, the one REACH point. With the parameters printed by build/model/blocks_X and the committed band tables, which span V_LOW to V_HIGH, lock_time gives the figures below (model).

| Corner | worst N | start | cycles | lock_time_us |
|---|---|---|---|---|
| tt | 15 | V_MID | 137 | 3.43 |
| ss_hot | 15 and 18 | V_MID | 157 | 3.93 |
| ff_cold | 14 | V_LOW (REACH) | 186 | 4.65 |

At ff_cold, N = 14 takes 135 cycles from V_MID, so the REACH start adds 51. N = 15 at ff_cold (band 7 at 64.5 counts) closes at V_MID and takes 122 cycles.

## Figures

Every figure below is from the model, with the parameters of the same run. Random jitter is the estimate of pll/noise.py (device noise from .noise and the ring's impulse sensitivity), shaped by open_loop_gain, and is labelled as a model estimate. The runs are the blocks bench of the clean-clone CI run on the extracted oscillator cell (`signoff run signoff/pll.toml`, build/signoff/pll/spec/blocks/CORNER). They predate the band choice on integer counts, and at tt they take band 4 alone for N = 14. Band choice above gives the figures at the controller's bands.

| Figure (model) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| phase_margin_deg, worst over N | 60.0 | 63.1 | 55.5 | at least 50 |
| bandwidth_min_mhz | 1.406 | 1.318 | 1.482 | at least 0.8 |
| bandwidth_max_mhz | 1.529 | 1.485 | 1.590 | at most 2.5 |
| bandwidth_n14_mhz | 1.406 | 1.485 | 1.556 | |
| bandwidth_n18_mhz | 1.454 | 1.341 | 1.482 | |
| bandwidth_spread_pct, N = 18 against N = 14 | +3.4 | -9.7 | -4.8 | within 5 (DR1) |
| peaking_max_db | 2.23 | 1.89 | 2.71 | |
| lock_time_us, worst over N, start and closing phase | 3.53 | 4.10 | 3.63 | at most 10 (stretch) |
| random_jitter_ps, 10 kHz to 20 MHz, worst N (model estimate) | 7.20 | 9.22 | 5.43 | at most 15 |
| phase_noise_dbc_1mhz (model estimate) | -96.4 | -96.3 | -99.4 | |
| blocks bench CPU (s) | 859 | 740 | 913 | |

The bench's CPU time now includes the pulse run of pll_core (about 300 to 400 s a corner) and the noise runs. doc/plots/phase_noise_tt.png, phase_noise_ss_hot.png and phase_noise_ff_cold.png show the phase noise of the worst N from the same runs.

## Supply jitter

The supply-jitter estimate (pll/noise.py, `supply_paths`) drives the loop gain T(s) above with a 20 mV sinusoid on VDD and adds the paths from VDD to the pad as phasors. doc/blocks/noise.md gives each path's measurement.

| Path | How VDD acts | Transfer to the pad |
|---|---|---|
| regulator | V_REG/VDD from the regulator's .ac with the bias (V_REF behind its filter), the pump at rest and the op-amp on VDD, times K_VCO | 1/(1 + T) |
| shifter | the level shifter's delay on raw VDD, ahead of the divider and the driver | 1/(1 + T) |
| divider | the divider's delay from CLK to FB | T/(1 + T) |
| pfd | the FB-to-DN delay less the REF-to-UP delay, REF swinging to the nominal VDD | T/(1 + T) |
| pump | the static error (I_up - I_dn) w / I_dn as both currents follow (VDD - V_SG)/R_SET | T/(1 + T) |
| driver | the pad driver's delay | 1, outside the loop |

The estimate leaves out the pump current's modulation of the loop gain (about 1.9 % for 20 mV at tt), which acts only on a phase error and adds no jitter in lock to first order, the reset width's move with VDD, which acts only through the pump's current mismatch, coupling through the substrate, which the capacitance-only extraction does not hold, and the REF input's own buffer, which lies outside the IP. Before DR25 it held the regulator, the shifter and the driver alone, and the same bench gave 25.33 ps at tt (supply_jitter_pp_ps, on an export of commit 83b4864 on the same machine, with the same delays of the shifter and driver).

The figures below are from the blocks bench (`signoff sim signoff/pll.toml blocks --corner tt --out build/blocks_tt`, commit 905bad0, extracted oscillator, other blocks on the schematic), model estimates throughout. The pump's delay is the move of the static error as a delay of FB.

| Figure (model) | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply_jitter_pp_ps, worst over 100 kHz to 10 MHz and N | 48.75 ps | 57.69 ps | 57.79 ps |
| supply_jitter_1mhz_pp_ps, worst N | 44.78 ps (N = 14) | 54.79 ps (N = 16) | 52.70 ps (N = 15) |
| supply_jitter_1mhz_n18_pp_ps | 43.98 ps | 51.88 ps | 51.66 ps |
| shares at 1 MHz at the worst N: regulator, shifter, divider, pfd, pump, driver | 20.88, 6.92, 17.03, 5.00, 0.05, 6.72 ps | 20.99, 9.46, 23.12, 6.24, 0.05, 9.19 ps | 39.23, 4.60, 12.97, 3.79, 0.05, 4.61 ps |
| delays per volt: shifter, driver, divider, pfd, pump | -170.1, -167.9, -442.3, -129.8, -1.2 ps | -238.4, -229.7, -649.7, -175.2, -1.5 ps | -111.4, -115.3, -293.9, -85.9, -1.2 ps |

The ss_hot and ff_cold figures are from the same command at those corners (--out build/blocks_ss_hot at commit 9a47a63 and build/blocks_ff_cold at commit 4fbf874, whose code is that of 905bad0). The ss_hot run ends with exit 1 for the known dr1_bandwidth_spread_low miss (-9.61 %). Before the new paths the CI run of 42cf019 gave 38.5 ps at ss_hot and 39.3 ps at ff_cold, so the stretch row's 60 ps is now met by about 2.2 ps at both. At ff_cold the regulator's path is the largest, and the transistor check was run at tt only.

The divider is the second path after the regulator. Its delay of FB shifts the ring the other way, and inside the loop bandwidth the whole shift reaches the pad. The pump's two currents follow VDD together, so the comparison in lock hardly moves.

### Check against the transistor loop

The supply_ripple bench (pll/ripple.py through `python3 -m pll.bench ripple`, `make supply-ripple`, which runs `signoff sim signoff/pll.toml supply_ripple --corner tt --out build/supply_ripple_tt`) runs the loop bench's transistor deck at N = 18 from the preset band with a 20 mV, 1 MHz sinusoid on the supply source from 0.5 µs on (`loop.deck`, ripple). It has no phase step and goes on for 40 reference cycles after the in-lock window. The pad's rising crossings of VDD/2 over the last 2 µs, two periods of the ripple, give the time-interval error against a line fitted over the edge count (tie_pp_ps), and a line and a sinusoid at 1 MHz fitted together give the tone (tie_tone_pp_ps, twice its amplitude). The tone is the figure compared, because the model gives a pure sinusoid and the line-removed swing also holds the edges' own noise at the 28 ps step cap. The bench holds no row, so `signoff run` does not run it.

| Figure (tt, N = 18) | Transistor loop | Model |
|---|---|---|
| pad jitter at 1 MHz, tone (ps p-p) | 48.96 | 43.98 (-10.2 %) |
| pad jitter at 1 MHz, line removed (ps p-p) | 60.16 | |
| phase of the pad's error against VDD | lags by 76.5° | lags by 73.3° |
| model with the regulator, shifter and driver alone (ps p-p) | | 22.57 |

The transistor run is build/supply_ripple_tt (commit a29c908, extracted oscillator, other blocks on the schematic, cpu_s 2336 on a machine at a load of 2 to 12). The error between FB and REF swings 51.0 ps peak to peak in the last 40 cycles, so the run prints locked = 0 by the 20 ps criterion, as a run with this ripple must. The transistor phase is the printed tie_tone_phase_deg (13.5°, of a cosine at t = 0) against the ripple's start. Refitted from the same raw file by a script outside the project, the error holds 1.74 ps rms after the line and the tone, and the tone over the last 1.5 µs reads 49.06 ps. The model's phase and its figure with three paths were computed the same way from the blocks run's printed figures and its V_REG/VDD raw file with supply_paths. The model reads 10.2 % below the transistors at N = 18, within the 20 % of DR25. In the clean-clone CI run of d293831, whose pump has its dump buffer on V_REF (DR20), the blocks bench gives 43.08 ps at N = 18 and tt (12.0 % below the transistor run), 47.52 ps over the sweep and 43.96 ps at the worst N, with 51.50 and 50.02 ps at N = 18 at ss_hot and ff_cold. The supply_ripple run repeated on commit a3168b2, whose circuits are those of that CI run (`make supply-ripple`, tt, cpu_s 1561.5), gives a tone of 47.27 ps p-p at the pad (57.97 ps with the line alone removed, FB against REF 50.2 ps p-p), so the model reads 8.9 % low on the same circuits.

## Open rows

The bandwidth at N = 18 is 9.7 % below N = 14 at ss_hot on the extracted oscillator cell, against the 5 % of DR1. I_CP is the same for every N, and K_VCO / f at a lock point is the kept band's K_VCO / f at V_MID times the count that the band gives at V_MID over 64. N = 14 locks in band 1, which counts 69.3 (K_VCO / f = 2.03 /V at the lock point), and N = 18 in band 0, which counts 64.6 and has 4 % less K_VCO / f at V_MID to begin with (1.82 /V at the lock point). I_CP, R2 and C2 act on every N alike. Neither another rule for the kept band nor a finer band trim holds the row across process in the model, while a pump current set from the kept band and its count holds it within 3 %. At tt, N = 14 lies near a tie, and the search can keep band 3 or band 4. The bench now judges the pair farthest from equal bandwidths, band 3 at N = 14 with band 2 at N = 18, which gives -8.64 % (build/blocks_tt, see Band choice), and ss_hot gives -9.61 % (build/blocks_ss_hot). doc/attempts/dr1_bandwidth.md holds the analysis and three recorded attempts.

Random jitter meets 15 ps at every corner since the op-amp's noise was lowered (DR17). The op-amp with V_REF still gives 6.3 and 8.0 ps at tt and ss_hot, over the plan's 6 ps share (signoff/pending, opamp_noise_share).