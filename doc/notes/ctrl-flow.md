# Control logic through the stock OpenROAD flow

## Design

ragnegrail_ctrl is the enable synchroniser, start delay, skip and ready timer of the regulator. It synthesises to 15 registers and 45 other cells on sky130hd. We take it through the stock OpenROAD-flow-scripts flow in $FLOW_HOME without changing any of its scripts. The design's own files are flow/config.mk and flow/constraint.sdc, and `make flow` runs scripts/ctrl_flow.py, which drives the flow and prints the figures of the flow bench.

## Normal run

The script empties build/flow, points the flow's WORK_HOME there and runs its default target, from Yosys (read_slang front end) to the routed design, its SPEF and its GDS. Every output stays under build/flow. The flow runs with NUM_CORES = 1 to keep its CPU time low in CI.

| Setting | Value |
| --- | --- |
| Platform | sky130hd |
| Clock | clk, 50 ns (20 MHz), 0.25 ns setup and 0.05 ns hold uncertainty |
| Die and core | 60 x 60 um die, core from (5.52, 5.44) to (54.28, 54.4) um |
| Placement density | 0.5 |
| Utilisation after routing | 35 % (833 um2) |
| Synthesis Liberty | tt_025C_1v80, the platform's own |
| CORNERS | slow and fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| HOLD_SLACK_MARGIN | 0.1 ns |
| Derate | 0.95 early and 1.05 late, on cell and net delays |

At 1.60 V the kit's ss view is slower cold than hot, so we take the cold one as the slow corner. The fast corner is the sign-off command's fast view for sky130hd. Both Liberty files come from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. The derate is in the constraint file, so the flow repairs against it, and the timing script sets it again.

## Constraints

- skip comes from the clocked comparator, which decides on the falling clock edge. It gets 10 ns from that edge to settle.
- en and rst_n have no timing relation to clk. Each keeps a 5 ns bound on its wiring and buffers and no hold check. Releasing rst_n at any time is safe, because every register but the first synchroniser stage then loads its reset value.
- run must settle 5 ns before the next falling edge, where the run latch of the next phase closes, and must not move before the rising edge. It drives 0.25 pF, for the clock generator's 10 x 10 um MIM load on RUN.
- bias_en and ready get 10 ns after the rising edge and drive 0.05 pF each.

## What the script reads

Once the flow has ended, the script runs flow/corner_timing.tcl in OpenROAD once for each corner, with only that corner's Liberty loaded. It reads 6_final.odb, flow/constraint.sdc and the flow's 6_final.spef, propagates the clock, and writes reports/.../timing_CORNER.rpt with the worst setup and hold slack, with the derate and without it. The script refuses a corner report whose derated slack is not below the underated one, whose check_setup found an unconstrained endpoint, unclocked register or loop, or whose slack is OpenSTA's 1e30 for no path.

Violations are the sum of these counts from the flow's own reports.

| Kind | Source |
| --- | --- |
| Routing DRC | 5_route_drc.rpt, checked against detailedroute__route__drc_errors of 5_2_route.json |
| Antenna nets and pins | detailedroute__antenna__violating__nets and __pins of 5_2_route.json, after the router's antenna repair |
| Max slew, capacitance and fanout | finish__timing__drv__* of 6_report.json |

A missing report, a line it cannot read, a flow failure or a time-out ends the script with a non-zero exit and no figure. tests/test_ctrl_flow.py checks the readers on hand-written reports in tests/cases/ctrl_flow, with a known answer, negative slacks and missing or garbled inputs.

## Figures

These come from `signoff sim signoff/ragnegrail.toml flow --corner tt` on commit 9ba5b39, on the routed layout with the flow's extracted parasitics.

| Figure | Value | Worst path |
| --- | --- | --- |
| violations | 0 | |
| setup_slack_slow_ns | 3.776 | en to the first synchroniser stage, against its 5 ns bound |
| hold_slack_slow_ns | 0.6135 | first to second synchroniser stage |
| setup_slack_fast_ns | 4.6277 | en to the first synchroniser stage |
| hold_slack_fast_ns | 0.1462 | first to second synchroniser stage |

The worst clocked setup path, skip to the run register, keeps 14.31 ns at the slow corner. The flow's own report, with both corners loaded together, gave 3.78 ns setup and 0.14 ns hold. The run took 74.8 CPU-seconds (user and system, signoff's own work included) while other simulations shared the machine. `make flow` in a fresh clone with an empty HOME gave the same figures in 82.9 CPU-seconds.

## Left out

- The flow's `make lvs` fails as installed and is not run, and neither is its KLayout DRC of the GDS.
- The parasitics come from the flow's single OpenRCX rule set at both corners, without the minimum and maximum RC of a sign-off extraction.
- The hot fast view (ff_100C_1v95) and the slow view at 100 C were not timed.
- OpenSTA's count of fanout violations crashed this OpenROAD build (signal 11) with one corner loaded, so the counts of slew, capacitance and fanout violations come from the flow's final report with both corners loaded.
