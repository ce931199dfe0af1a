# Sign-off CPU

The whole of .ci/run should fit 10,000 s of CPU, so that a 2-core machine finishes it in about 90 minutes (DR23). Before the work below, the clean-clone CI run of c64558d spent about 25,000 s. Every figure here is CPU time read with getrusage (cpu_s of each command bench, and the wall time of a single-threaded ngspice run for a deck bench) in a clean-clone run of .ci/run on 8 cores, where eight jobs ran at once for most of the run. On this machine a job's CPU time at such a load is up to twice its time on an idle core (doc/blocks/loop.md), so the figures are those of a loaded machine, as the budget's own were.

## Attempts

| Attempt | What changed | Whole .ci/run (s) | Result |
|---|---|---|---|
| 1 | KLU in the transient decks where it measured faster; the extracted oscillator with parallel fingers merged; the loop bench on its small-signal block figures alone; the planted R2 slip on the margins bench; the pushing bench at the steeper lock point with a 2.01 µs window at 100 kHz; the regulator's cal release in its own deck; the V_LOW rings from 30 ns; and the 200 ps phase step of model_agreement, which adds 77 to 80 cycles to every loop run | 17,741 (clean-clone CI run of 42cf019, 48 minutes) | kept; 16,443 s in the benches' and faults' cpu_s and the flow, against about 25,000 s |
| 2 | a 100 ps phase step in place of 200 ps, 26 fewer cycles a corner | loop at tt 1919 s against 2153 s of transistor runs (build/runs/step100p_tt, loop2_tt) | not kept: the model error at ff_cold rose to 16.0 % against 8.4 % (loop3_ff_cold), because the loop's scatter in lock is a larger share of the smaller response |
| 3 | the pushing bench with a 21.4 fF MIM in the divider's place | 168 s against 273 s at tt and 5 MHz (build/pushing_mim_tt_5e6, pushing_div_tt_5e6) | not kept: the ring's figure rose from 0.01216 ± 0.00030 to 0.01273 ± 0.00033 %/% and the pad's from 0.03296 ± 0.00077 to 0.03392 ± 0.00091, each by more than its standard error (doc/blocks/pushing.md) |
| 4 | KLU in the tspc, chargepump, driver and vco decks | 43, 16, 1.9 and 22.6 s against 44, 18, 2.4 and 22.3 s | not kept: no CPU saved (doc/blocks/measure.md) |
| 5 | the planted duty fault moved from the string cut from VDD to the top string switch drawn at L = 5 µm, which moves every trip code by about three steps, so each search ends after a few decisions | 199, 198 and 238 s of CPU at tt, ss_hot and ff_cold on a patched copy of c43150d (/work/runs/lead/dutyfault2_CORNER, /usr/bin/time, a machine at a load of about 9), against 148 s for the unpatched bench at tt beside it; the fault's rows fail by 2.47 to 3.16 points | kept; about 635 s against the 1,328 s of the cut string in the run of bf1b16b |

## Where the CPU goes

| Part (clean-clone CI run of 42cf019) | tt | ss_hot | ff_cold | Sum (s) | Before, c64558d (s) |
|---|---|---|---|---|---|
| loop bench | 2244 | 2085 | 2571 | 6900 | 6738 |
| pushing bench, three ripple frequencies a corner | 1575 | 1232 | 1395 | 4202 | 8252 |
| blocks bench | 1012 | 943 | 1078 | 3033 | 3932 |
| pump bench, 10 samples at tt | 952 | | | 952 | 877 |
| flow | 884 | | | 884 | 528 |
| deck benches with rows (ring, bias, chargepump, regulator) | 336 | 327 | 451 | 1114 | not recorded |
| margins bench | 32 | 35 | 37 | 104 | |
| logic and monitor benches | 75 | | | 75 | 38 |
| faults: R2 slip (margins), V_REF divider slip (bias), monitor window | | | | 292 | about 3,900 for the R2 slip alone |

The transistor loop is 39 % of the whole. Each run holds the settling from the preset band, the 40-cycle window in lock and the 77 to 80 cycles after the phase step, 5.8 to 6.2 µs at the 28 ps step cap that 50 steps a 720 MHz cycle set, and the step alone is a third of it. The pushing bench holds three ripple frequencies at three corners, of which the 100 kHz points are half, and the blocks bench's pulse run (about 470 s a corner), which now serves only the model's lock time, is its largest single part.

The total stays above 10,000 s after every lever that keeps the rows, corners, samples, ripple frequencies, faults and figures as they were, and `ci_cpu` in signoff/pending carries it. At this run's cost a 2-core machine would need about 2.5 hours, and less where its two jobs run nearer their idle-core time.

## After the repairs of DR18 to DR20 and DR25

The clean-clone CI run of d293831 spent 18,732 s in all (53 minutes on 8 cores), 18,472 s of it in the benches' and faults' cpu_s and the flow. The repairs added the divider, PFD and pump supply runs of the model's supply jitter (about 65 s a blocks corner), the second band at tt, N = 14 (about 35 s), the planted dump-buffer fault on the chargepump bench (55 s), the band-set pytest (about 85 s) and the monitor's new cases (about 2 s). The loop bench took 7,329 s against 6,900 s, with a deck that changed only in the dump buffer's input, and the pushing bench 4,354 s against 4,202 s, with its tt point now at N = 14 in band 3 (the steepest over the bands the controller can keep). No new lever was tried in this step, so the attempts above stand and ci_cpu stays pending.

## After the guard rings and the power-down of DR21 and DR22

The clean-clone CI run of 47bcc06 spent 15,502 s in all (43 minutes on 8 cores), 15,303 s of it in the benches' and faults' cpu_s and the flow. About six jobs ran at once on average, against eight for most of the run of d293831, and the loop, pushing and blocks benches took 8 to 17 % less on decks that changed only by the enable devices and the re-extracted cell, so most of the fall is the load and not a lever. The powerdown bench adds 55 s. No new lever was tried, and the total stays above 10,000 s.

The clean-clone CI run of 5ada80d, after the review's changes (the regulator bench's regulator back on the bias's EN, the command benches' main in pll.spice), spent 15,708 s in all (45 minutes), 15,451 s in the benches' and faults' cpu_s and the flow.

## With the duty monitor

The clean-clone CI run of bf1b16b spent 9,578 s in all by /usr/bin/time (42 minutes on 8 cores), within the 10,000 s, and its benches' and faults' cpu_s, with the deck benches' wall times, sum to 9,709 s. The duty bench added 926 s (about 150 s a corner and 38 to 64 s for each of the ten tt samples) and its planted fault, the DAC's string cut from VDD, 1,328 s, because every search of a cut string runs to the end of the code range. The benches that were there before took 49 to 59 % less than in the run of 5ada80d on decks that changed only by the duty monitor's averager on the pad (the loop 2,708 s against 6,054 s), so the fall below the budget is the machine's load, which this run did not record. The clean-clone CI run of ec187c4, with the same circuits, benches and faults and only documents changed, spent 11,028 s (45 minutes): the loop 3,177 s, the pushing bench 1,689 s, the blocks bench 1,520 s, the duty bench 1,116 s and the duty fault 1,345 s. The total thus moves by about 15 % between two runs of one design, and ci_cpu stays in signoff/pending. A planted duty fault whose search ends early, such as one that moves the string's taps by a few steps, would cost about a third of the present one.
