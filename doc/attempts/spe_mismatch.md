# Static phase error from pump and PFD mismatch

The project's row spe_mismatch holds the static phase error that the pump's net charge per reference cycle gives in lock, with the PFD's own reset pulses, to 15 ps in each of the 10 fixed-seed mismatch samples at tt (the budget's share for pump mismatch). The figure comes from the pump bench (pll/pumpbench.py, doc/blocks/pump.md), which runs bias, the PFD, the pump, the regulator and the filter at the 560 MHz lock point with the ring loaded as in pll_core. Every figure here is from the schematic.

## Attempts

The first three rows are at tt without mismatch. The runs sit in a copy of the project tree under build/pumpfix/, which is not kept.

| Attempt | Change | Result | Cause |
|---|---|---|---|
| starting point | pump units 8/1 (NMOS) and 20/1 (PMOS), NMOS switches 2/0.15 lvt, dump buffer on V_REF | 10 samples (signoff sim -j 2 signoff/pll.toml pump --samples 10): mismatch up to 5.05 %, static error 15.2 to 26.2 ps in 7 of 10 samples; 7.7 ps without mismatch, of which 7.9 ps is timing | the source current passes two mirror stages and the sink one, at 0.12 to 0.15 V of overdrive, and the UP and DN pulses differ in width and injected charge |
| 1 | mirror units four times the gate area at the same W/L, NMOS switches 6/0.35 like the PMOS ones, dump buffer on V_CP | -14.8 ps, timing -15.6 ps, UP and DN widths 11.3 ps apart (6.5 ps before) | the NMOS switch's channel charge and its load on the PFD's UP output outweigh the PMOS pair |
| 2 | as attempt 1 with the PFD's output drivers twice as wide, then with NMOS switches 3/0.25 | timing -20.9 ps, then -6.8 ps | faster edges move the injected-charge balance toward the sink |
| 3 | original PFD, NMOS switches 3.6/0.25 lvt, larger mirror units and the dump buffer of attempt 1 | 1.68, 1.64 and 0.10 ps at tt, ss_hot and ff_cold; 10 samples: mismatch at most 2.77 %, static error 16.87 ps in sample 4 and 15.88 ps in sample 1, the other eight within 15 ps | the remaining error is mostly the PFD's UP/DN width difference under mismatch (27.2 ps in sample 4) |

A scratch deck of the PFD alone, loaded by the pump's switch gates, over 20 seeds gave a width-difference sigma of 12.8 ps with today's PFD and 10.2 to 10.9 ps with output paths 1.5 to 3 times wider, which also widen the pulses by 9 to 40 ps. Most of the spread therefore comes from the tspc_dff flops and the load that the PFD puts on Q, which is the next place to work.

## State

Attempt 3 is in place (spice/pump.spice). The row stays unmet at 16.87 ps, its best figure after three recorded attempts, and stands in signoff/pending.
