# Random jitter and supply jitter

Every figure on this page is a model estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is built from simulated sensitivities and simulated device noise, each carried to the output phase through the loop model's T(f). The jitter of a noiseless transient is never quoted as random jitter. pll/noise.py makes the estimate, and the blocks bench calls its `figures()` once for each corner with the lock points of N = 14 to 18 from `model.lock_point`. The spectrum is integrated from 10 kHz to 20 MHz at the output frequency N × 40 MHz, and the worst lock point of the corner is reported.

## Method

### Ring

The ring's impulse sensitivity function (ISF) comes from one transient of two copies of the ring on the lock point's V_REG and band, each driving its level shifter. One copy gets 32 charge kicks of 5 fC into node n1, each a 10 ps triangle. The kicks are 3 + 1/32 cycles apart, so they walk through the cycle in steps of 1/32. The period is timed first in a short run of the ring alone, because the band table's frequency at that V_REG can differ from the ring alone by a few per cent and the kicks would then bunch at one phase. The phase shift of each kick is the change of the kicked copy's delay behind the unkicked copy, averaged over the rising and falling mid-level crossings in the 1.6 cycles before the next kick. Both copies share the time steps, so the numerical error of the crossings cancels to about 3 fs against shifts of up to 3 ps. The ISF is kept in rad/C. Normalised values (Γ_rms and Γ_dc) use q_max = C_n1 × swing, with C_n1 taken from an .ac of the held node at the oscillation frequency.

The device noise comes from .noise runs at 24 points of one cycle. At each point the three ring nodes are held at their transient voltages by sources, and the short-circuit current noise into n1 is read through the holding source (one .noise and one .ac for each point, no KLU). Each device's flicker part is taken from ngspice's 1/f component and its white part at the oscillation frequency. The free-running phase density follows Hajimiri's expression with the cyclostationary noise kept device by device:

S_φ(f) = 3 × Σ_devices [ mean(Γ² S_white) + (mean(Γ √S_flicker(f)))² ] / (2πf)²

with the means taken over the cycle and the factor 3 for the three identical stages. The flicker term uses the product of the ISF and each device's own conduction, which has a large mean even where Γ_dc is small, because each device only conducts on one edge. In the tt run the free-running ring's flicker part is larger than its white part below about 1.5 MHz (at N = 18), so flicker sets the ring's own phase noise inside the loop bandwidth.

### Regulator, V_REF and filter

One .noise run for each lock point holds the bias (EN high, FAST low), the pump with both switches off, the regulator with CAL low, the loop filter and the 1 pF V_REG wire load of pll_core. The ring is a noiseless current source with its measured current at the lock point and an incremental conductance I (1/V_REG + K_VCO / f). A servo through 1 MH sets V_CP so that V_REG sits at the lock point at DC, and is open from 1 kHz up. The output is V_REG, so this is the loop opened at the pump, and the per-device contributions are summed by instance: the op-amp (xregulator.xamp), the rest of the regulator (pass device, R_C, preset network), the bias (V_REF) and the filter (R1 and R2). The V_REF to V_REG gain of this bench is 0.993 at 100 kHz, as expected of a unity-gain follower.

### Pump and IREF

A second .noise run holds V_CP at the bias block's V_REF with UP and DN both on, and reads the current noise into V_CP. In lock both sources are on only for the PFD reset, so each device's white part is weighted by the duty d = reset width × f_ref and its flicker part by d², which is what reaches baseband. The bias devices in this run are the IREF noise.

### Loop shaping

Each source reaches the output phase through its own transfer, with T(f) from `model.open_loop_gain` at the lock point:

| Source | Transfer to output phase |
|---|---|
| ring (free-running phase) | 1 / (1 + T) |
| V_REG noise with the loop opened at the pump (op-amp, regulator, V_REF, filter) | (K_VCO / jf) / (1 + T) |
| current into V_CP (pump, IREF) | (2π N / I_CP) × T / (1 + T) |

The densities are integrated exactly for a power law between the points of the sweep (20 points a decade). L(f) is half the one-sided phase density.

### Supply ripple

The stretch figure takes a 20 mV sinusoidal VDD ripple (amplitude) from 100 kHz to 10 MHz. V_REG/VDD comes from an .ac in the same run as the regulator's .noise. The level shifter and pad driver sit on raw VDD, so their delay per volt is measured in one transient where the ring drives two copies of the output path at VDD - 1 % and VDD + 1 %, each level shifter loaded by its driver into 1 pF and by two toggling flops for the prescaler clock. V_REG ripple and the level shifter's delay act inside the loop and see 1/(1 + T). The driver is outside the loop and is added directly, with its phase. The worst peak-to-peak over frequency and lock points is reported.

## Results

All figures are model estimates at the worst lock point of each corner, from the blocks bench.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| random_jitter_ps | 30.5 | 32.7 | 26.9 | 15 at the worst corner |
| worst N (band) | 18 (2) | 15 (1) | 14 (7) | |
| phase_noise_dbc_1mhz | -83.3 | -84.8 | -85.8 | |
| jitter_opamp_ps | 30.3 | 32.3 | 26.7 | 6 with V_REF (plan) |
| jitter_vref_ps | 0.46 | 0.50 | 0.41 | |
| jitter_regulator_ps | 0.21 | 0.35 | 0.11 | |
| jitter_ring_ps | 2.38 | 3.22 | 1.81 | 8 (plan) |
| jitter_filter_ps | 2.36 | 2.95 | 1.85 | 5 with the pump (plan) |
| jitter_pump_ps | 1.12 | 1.44 | 0.85 | |
| jitter_iref_ps | 0.04 | 0.06 | 0.05 | |
| ring_pn_free_dbc_1mhz | -105.4 | -104.5 | -109.7 | |
| isf_gamma_rms | 1.10 | 1.17 | 1.01 | |
| isf_gamma_dc | -0.058 | -0.097 | -0.037 | |
| supply_jitter_pp_ps | 161.4 | 162.2 | 151.8 | 60 (stretch) |
| shifter_delay_ps_per_v | -158 | -197 | -103 | |
| driver_delay_ps_per_v | -228 | -312 | -160 | |
| CPU of figures() (s) | 140 | 109 | 106 | 180 (target) |

The random jitter misses the specification's 15 ps at every corner. The op-amp alone gives 27 to 32 ps. Its noise reaches V_REG with a gain of one, as the architecture states. V_REG noise at tt is 460 nV/√Hz at 10 kHz, 71 nV/√Hz at 1 MHz and 35 nV/√Hz at 10 MHz, and flicker is 98 % of it at 10 kHz and 86 % at 1 MHz. The folded-branch current sinks XM3 and XM4 (nfet_01v8, 8/0.5) give 78 to 90 % of the V_REG noise from 10 kHz to 10 MHz at tt and ss_hot, the input pair 2 to 10 %. Because the loop's error transfer is above one from 1.5 to 10 MHz, V_REG noise there is not reduced at all. Meeting the plan's 6 ps needs 5.4 times less noise voltage at V_REG from 100 kHz to 5 MHz (at ss_hot). Every other source is inside its share of the plan's budget.

The supply-jitter stretch row misses too. V_REG/VDD is -39 dB from 100 kHz to 1 MHz and -34 to -37 dB at 10 MHz, and with K_VCO of 1.0 to 1.4 GHz/V a 20 mV ripple near 1 MHz still moves the frequency by about 300 kHz, which the loop cannot follow. On their own, the delays on raw VDD would give 15 ps (tt) to 20 ps (ss_hot) peak to peak.

doc/plots/phase_noise_tt.png shows the output phase noise of each source at tt, N = 18, with the integration range shaded. It is drawn from the curves that `figures()` writes to phase_noise_CORNER.csv in the run folder:

    python3 -m pll.noise plot build/noise/final_tt/spec/blocks/tt/phase_noise_tt.csv doc/plots/phase_noise_tt.png "tt, N = 18, output phase noise (model estimate)"

## Runs

| Corner | Run | Note |
|---|---|---|
| tt | `signoff sim signoff/pll.toml blocks --corner tt --out build/noise/final_tt` | blocks bench, model estimate |
| ss_hot | `signoff sim signoff/pll.toml blocks --corner ss_hot --out build/noise/final_ss_hot` | blocks bench, model estimate |
| ff_cold | `signoff sim signoff/pll.toml blocks --corner ff_cold --out build/noise/blocks_ff_cold` | blocks bench, model estimate |

The CPU time of `figures()` alone was read with the corner's environment set by hand and the lock points of the same run (two ngspice runs at a time, on a loaded machine).

## What the estimate leaves out

- The PFD, divider, level shifter and pad driver are not in the random jitter. The plan gives them 4 ps.
- The ISF is measured on n1 only and taken as the same for the other two nodes, shifted by a third of a cycle. The ring's own supply-current noise acting through the regulator's output impedance is not included.
- The pump's noise uses the reset width alone as its on-time, not the static phase error.
- The supply-jitter figure uses the quasi-static delay sensitivity of the level shifter and driver. Above about 10 MHz the level shifter's 16 ns bias network no longer follows VDD, so the figure is less exact at the top of the sweep.
- The reference clock's own noise is outside the IP and not included.

## Tests

tests/test_noise.py checks the ISF extraction on a synthetic record with a known sinusoidal ISF of either sign, the integration of a flat -100 dBc/Hz (14.377 ps at 700 MHz) and of a 1/f² density, the folding of white and flicker noise through the ISF, the loop shaping of a VCO, a V_REG and a pump source above and below the bandwidth, the choice of the worst lock point in both orders, thermal noise of two resistors from a real ngspice .noise run (tests/cases/noise_divider.sp), and that a missing, truncated or garbled simulator output fails.
