# Model agreement with the transistor loop

The specification holds the sampled loop model within 20 % of the transistor loop on the response to a phase or frequency step, at every corner. The loop bench (pll/loop.py) starts the model from the transistor run's own state at the close (band, V_REG, the first cycle's phase error) with parameters from the blocks figures of the same run, and compares the per-cycle phase error at the PFD over the settling run as an RMS difference, in per cent of the transistor trajectory's RMS. Every figure below is the model against the schematic.

## Attempts

| Attempt | Change | tt | ss_hot | ff_cold | Cause |
|---|---|---|---|---|---|
| 1 | first comparison, each FB edge paired with its nearest REF edge | 24.5 % (build/loop/final2_tt) | refused: the error passed 12.5 ns | 23.9 % (build/loop/final3_ff_cold) | the pairing allowed only half a period, while the tristate PFD spans a whole period either way |
| 2 | edges paired by count as the PFD pairs them, with cycle slips counted (recomputed from the same runs, then one new run at tt) | 24.5 %, and 23.9 % in build/agree/tt | 10.9 % | 23.9 % | see below |

The inputs of the model were checked against attempt 2's runs. The band and V_REG at the close, the first cycle's error and the close timing are the run's own. Each FB period's frequency matches the band table at that period's mean V_REG within 0.1 % at tt and 0.14 % at ff_cold. The model's filter, driven by the run's own pump pulses, ends within 0.02 mV of the run's V_REG at tt. A third of the op-amp's second pole or ten times its first pole moves the figure by less than a point.

The difference sits in the regulator's large-signal response. During the long pump pulses of acquisition (5 to 6 ns, cycles 4 to 20 at tt) each pulse puts a 40 to 70 mV step on V_CP, the op-amp's input pair runs near weak inversion, and the mean of V_CP - V_REF over each period falls 5.3 mV below its lock value, with V_REG following. This acts as about 30 % more proportional gain than the small-signal path that the blocks bench measures. Scaling R2 by 1.3 brings the figure to 5 % at tt and 10 % at ff_cold, which shows the cause, but such a factor would be fitted to the answer and is not used. At ss_hot and ff_cold the run's V_REG also ends 1.6 and 2.7 mV above the model's when the model's filter is driven by the run's own pulses, which points to a charge or initial-state difference not yet found.

## State

The row misses at tt and ff_cold by about 4 points after two recorded attempts. The next attempt is a large-signal figure of the regulator in the blocks bench (pump, filter and regulator with the ring's load, driven with pulses of 1 to 6 ns), from which the model takes its effective proportional term at the same corner.
