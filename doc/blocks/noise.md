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

All figures are model estimates at the worst lock point of each corner, from the blocks bench of the clean-clone CI run on the extracted oscillator cell (`signoff run signoff/pll.toml`, build/signoff/pll/spec/blocks/CORNER). The ring's impulse sensitivity and .noise come from the extracted cell.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| random_jitter_ps | 7.20 | 9.22 | 5.43 | 15 at the worst corner |
| worst N | 17 | 14 | 15 | |
| phase_noise_dbc_1mhz | -96.4 | -96.3 | -99.4 | |
| jitter_opamp_ps | 6.27 | 8.01 | 4.68 | 6 with V_REF (plan) |
| jitter_ring_ps | 2.35 | 3.13 | 1.84 | |
| jitter_filter_ps | 2.34 | 2.94 | 1.81 | |
| jitter_pump_ps | 1.13 | 1.45 | 0.86 | |
| jitter_vref_ps, jitter_regulator_ps, jitter_iref_ps | 0.46, 0.16, 0.11 | 0.50, 0.32, 0.17 | 0.41, 0.07, 0.08 | |
| supply_jitter_pp_ps | 27.2 | 41.7 | 37.9 | 60 (stretch) |

The random jitter meets 15 ps at every corner. The op-amp with V_REF is the largest source (6.3, 8.0 and 4.7 ps), over the plan's 6 ps share at tt and ss_hot (signoff/pending, opamp_noise_share), and the ring itself gives 1.8 to 3.1 ps. The supply jitter meets its 60 ps stretch limit at every corner. Before the op-amp's noise was lowered (DR17, doc/attempts/random_jitter.md) the estimate was 26.9 to 32.7 ps.

doc/plots/phase_noise_CORNER.png shows the output phase noise of each source at the worst lock point of each corner, with the integration range shaded. It is drawn from the curves that `figures()` writes to phase_noise_CORNER.csv in the run folder, here those of the CI run on the extracted cell:

    python3 -m pll.noise plot build/signoff/pll/spec/blocks/tt/phase_noise_tt.csv doc/plots/phase_noise_tt.png

## Runs

The runs below were made on the schematic ring before the oscillator cell was drawn, for the CPU figures that follow.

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
