# pll_ctrl flow

pll_ctrl is taken from rtl/pll_ctrl.sv to a routed GDS by the stock OpenROAD-flow-scripts in $FLOW_HOME on sky130hd. `flow/run.sh FOLDER` runs the flow's `finish` target with the design configuration flow/config.mk, then times the result once at each corner. FOLDER must lie outside the repository. Every result, log and report is written under FOLDER, so nothing is written into $FLOW_HOME or into the project. The flow's `make lvs` fails as installed and is not used.

| Command | Run folder | Result |
|---|---|---|
| `flow/run.sh FOLDER` | FOLDER | the flow, then FOLDER/slack_slow.rpt and FOLDER/slack_fast.rpt |
| `signoff sim signoff/pll.toml flow` | a fresh $TMPDIR/pll_ctrl_flow_* for each run | the bench figures below |
| `make flow` | $TMPDIR/pll_ctrl_flow (FLOW_RUN), emptied first | the bench figures and doc/plots/pll_ctrl_layout.png |

$TMPDIR defaults to /tmp. The flow uses 2 threads, and FLOW_CORES sets another count.

## Flow settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_CLOCK_PERIOD_IN_PS | 6700 | ORFS would give ABC the SDC's first period, which is REF's 25 ns, but FB's 6.7 ns is the one that binds |
| ADDER_MAP_FILE | empty | with the platform's half-adder map, the 16-bit FB counter became a ripple chain with 0.25 ns of setup slack at the slow corner; without it, ABC builds the carry and the slack is 1.2 ns |
| CORNERS | slow fast | repair sees both corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | from the PDK's libs.ref/sky130_fd_sc_hd/lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | from the same folder |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | repair aims above zero, because the final SPEF differs from the estimate it repairs against |
| SKIP_CTS_REPAIR_TIMING | 1 | repair runs in POST_CTS_TCL instead, once the tree is built |
| POST_CTS_TCL | flow/post_cts.tcl | marks the tree built, sources the SDC again, propagates the clocks, repairs timing and legalises |
| PLL_CTRL_SDC | the SDC's path | SDC_FILE is cleared by the CTS step, so post_cts.tcl reads this one |
| CORE_UTILIZATION | 30 % | leaves room for the repair buffers and the clock trees |
| PLACE_DENSITY | 0.55 | spreads the cells so that detailed routing ends clean |

## Constraints

flow/pll_ctrl.sdc names ports and leaf pins only, because sign-off reads the layout flat.

| Clock | Port | Period | Basis |
|---|---|---|---|
| REF | ref_clk | 25 ns | the 40 MHz reference |
| FB | fb | 6.7 ns | the oscillator's measured top at ff_cold (2085 MHz) over the smallest N of 14, which is 149 MHz |

A derate of 0.95 early and 1.05 late applies to every cell and net. Every input is driven by a sky130_fd_sc_hd__buf_2, and every output carries 10 fF.

The register port (address, write_data, write) and every output are timed against REF. The host is assumed to launch the port's inputs and to capture read_data on REF, with 10 ns of the 25 ns cycle on its own side (set_input_delay and set_output_delay -max 10). The outputs to pll_core get the same budget. The minimum delays are 0, so the port gets no hold credit from the host.

### Exceptions

| Paths | Exception | Reason |
|---|---|---|
| from rst_n | max delay 6.7 ns, no hold | rst_n reaches only reset_meta and reset_n (REF) and fb_reset_meta and fb_reset_n (FB), which release the reset on their own clock |
| from duty_compare | input delay 0 on REF, so the REF to *_meta/D bound below applies | the duty comparator's OUT can resolve late near balance, so it is taken as asynchronous into duty_compare_meta and duty_compare_sync |
| REF to *_meta/D | max delay 6.7 ns without clock latency, no hold | window_request and monitor_request enter the two-flop synchronisers request_meta, request_sync and monitor_request_meta, monitor_request_sync |
| FB to *_meta/D | max delay 6.7 ns without clock latency, no hold | fb_open and monitor_open enter ack_meta, ack_sync and monitor_ack_meta, monitor_ack_sync |
| FB to measure_count, monitor_count and monitor_flag | max delay 25 ns without clock latency, no hold | the FB counts are held data, loaded two REF cycles after the open flag fell, and each count stopped one FB cycle before the flag fell |

No other path between REF and FB is excepted, so a crossing that is added without a synchroniser is timed against the other clock and fails. The synchronised resets keep their recovery and removal checks.

## Per-corner timing

The flow's own report gives one worst slack over both corners together. After the flow, flow/run.sh therefore opens a fresh OpenROAD session for each corner with flow/slack.tcl, which reads that corner's Liberty alone, 6_final.odb, 6_final.sdc and 6_final.spef, propagates the clocks, and writes slack_CORNER.rpt. Its log slack_CORNER.log holds the worst path of each path group and the output of check_setup. The flow's one SPEF serves both corners.

## Bench

pll/flow_bench.py is the command bench `flow` of signoff/pll.toml. It runs flow/run.sh in a fresh folder and reads the reports that follow. A missing or unreadable report, a slack that is not in ns or is out of range (such as a value in seconds, or the 1e30 of an untimed design), and a non-zero exit of the flow each fail the bench, and no figure is then printed. `python3 -m pll.flow_bench --read FOLDER` prints the figures of a finished run.

| Figure | Source |
|---|---|
| route_violations | detailedroute__route__drc_errors in logs/.../5_2_route.json |
| setup_slack_slow_ns, hold_slack_slow_ns | slack_slow.rpt |
| setup_slack_fast_ns, hold_slack_fast_ns | slack_fast.rpt |
| cell_count | standard cells after routing, tap cells included and fill cells left out (6_report.json) |
| core_area_um2 | area of those cells (6_report.json) |
| die_area_um2, utilisation_pct | die area, and the cells' share of the core (6_report.json) |
| flow_s, cpu_s | wall time of the flow and timing, and CPU time |

## Results

The figures below are from the routed layout, with the parasitics that the flow extracts (6_final.spef), in `make flow FLOW_RUN=/work/runs/logic/flow` on the RTL with the pump trim (444 s of wall time, 759 s of CPU for the flow, the per-corner timing and the plot with two flow threads). This RTL holds the TRIM state with its divider and the ICP register beside the frequency and duty monitors. The run also drew the figure below.

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 1.618 | at least 0 |
| hold_slack_slow_ns | 0.259 | at least 0 |
| setup_slack_fast_ns | 5.080 | at least 0 |
| hold_slack_fast_ns | 0.117 | at least 0 |
| cell_count | 3061 | |
| core_area_um2 | 22037 | |
| die_area_um2 | 62777.8 (250.6 µm square) | |
| utilisation_pct | 36.3 | |

The layout holds 324 flops, 782 tap cells and 51 clock buffers. The worst setup path at both corners is the increment of monitor_fb_count in the FB domain, and the worst hold check at both corners is the removal of reset_n at monitor_timer[2]. In the REF group the worst setup slack is 5.350 ns at the slow corner, on the register port's input into duty_high, so the trim divider's paths have more. The SDC was not changed for the trim, and its new output trim[4:0] takes the output delay of every other output.

Before the trim, the clean-clone CI run of bf1b16b (360 s of wall time and 446 s of CPU), with the duty monitor at 14 REF cycles a bit, gave 2530 cells, setup slack 1.097 and 4.952 ns and hold slack 0.387 and 0.128 ns at the slow and fast corners, a die of 51708.5 µm² and 0 route violations. The flow bench run `signoff sim signoff/pll.toml flow --out build/dutylogic_flow` on commit b57f438, whose duty monitor gave each bit 6 cycles, gave 2427 cells (271 flops, 664 tap cells, 34 clock buffers), setup slack 1.500 and 5.019 ns and hold slack 0.292 and 0.143 ns. There the worst setup path at both corners was the increment of monitor_fb_count in the FB domain, the worst hold check the removal of reset_n at band_set[0], and duty_compare reached duty_compare_meta in 0.35 ns at the slow corner and 0.13 ns at the fast one, against its 6.7 ns bound.

The clean-clone CI run of d293831, on the RTL before the duty monitor, gave 1961 cells (210 flops, 518 tap cells), setup slack 1.494 and 5.019 ns and hold slack 0.342 and 0.151 ns at the slow and fast corners, and 0 route violations. The clean-clone CI run of c64558d, on the RTL before the monitor counted from CLOSE on, gave 1904 cells (209 flops), setup slack 1.211 and 4.955 ns and hold slack 0.393 and 0.179 ns.


![Routed pll_ctrl](../plots/pll_ctrl_layout.png)

Figure: the routed pll_ctrl from 6_final.gds of `make flow`, drawn by layout/plot.py --routed with KLayout's Python module. Cell pin labels are left out. The power grid is the platform's met4 and met5 straps over the met1 rails.
