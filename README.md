# ragnegrail

ragnegrail is a regulated -2.50 V rail for the SKY130 microcontroller. It delivers 10 to 100 uA into a 200 pF load from a 1.62 to 1.98 V supply over -40 to 125 C, for flash erase and the negative bias of the analog switches. The pump is a two-stage Dickson negative pump on cap_mim_m3_1 whose three nfet_g5v0d10v5 transfer switches each sit in an isolated p-well inside a deep n-well at VDD, with the bulk on the output-side node. A PMOS pass device sets the rail of the 1.8 V plate drivers, and a PMOS-input Miller amplifier closes the loop on the tap of a res_xhigh_po divider from the 1.2 V reference.

## Block diagram

```
            VREF                                      CLK  EN  RST_N
             |                                         |   |    |
   +---------+---------+                          +----+---+----+----+
   | ragnegrail_divider|---- TRIP ---> comp ----->| ragnegrail_ctrl  |--> READY
   |   12:25, Cff      |           (skip, -2.63 V)|  (RTL, d_cosim)  |
   +----+---------+----+                          +---+---------+----+
        |         |                                   | BIAS_EN | RUN
       TAP      VNEG <--------------------------+     |         |
        |                                       |     v         v
   +----v------------+  GATE  +-----------+ VRAIL  +-------------------------+
   | ragnegrail_amp  |------->| ragnegrail|------->| ragnegrail_core         |
   | PI Miller, 5 V  |        | _pass     |        | clkgen, two drivers,    |
   | input pair      |        +-----------+        | three switch stages,    |
   +-----------------+                             | C1 and C2 (64 pF each)  |--> VNEG
                                                   +-------------------------+
```

| Block | File | Role |
| --- | --- | --- |
| ragnegrail_core | spice/ragnegrail_core.sp | clock generator, drivers, switch stages, pump capacitors |
| ragnegrail_pass | spice/ragnegrail_pass.sp | PMOS pass device for VRAIL, gate pull-up while disabled |
| ragnegrail_amp | spice/ragnegrail_amp.sp | error amplifier, Miller preset, pass current limit, rail sink, skip boost and gate clamp |
| ragnegrail_divider | spice/ragnegrail_divider.sp | 12:25 divider with TAP and TRIP, top switched to VSS while disabled |
| ragnegrail_comp | spice/ragnegrail_comp.sp | clocked skip comparator on TRIP |
| ragnegrail_ctrl | rtl/ragnegrail_ctrl.sv | synchroniser, bias enable, run, skip and READY |
| ragnegrail | spice/ragnegrail.sp | top level |

The core is drawn, and every bench runs the netlist extracted from its layout, with its p-well junctions added as capacitors (doc/notes/extracted-core.md). The other blocks are schematics, each with its estimated wire loads in a `_wires.sp` file beside it.

## Results

The figures below come from one clean-clone run of .ci/run with an empty HOME (the whole `signoff run` on both configurations) of commit dc8c927. The runs of c3d2513, ba44aab and 104cf1d, whose circuits and benches are the same, gave the same figures. It ended SIGNOFF OPEN on signoff/ragnegrail.toml and SIGNOFF PASS on signoff/ragnegrail_core.toml, with exit 0. Every bench that holds the pump core ran the netlist extracted from its layout, so a figure marked "extracted" comes from the drawn core inside the regulator, whose other blocks are schematics with estimated wire loads. Where a row holds at several points, the worst one is given. signoff/pending lists every row that is not met, with its figures.

| Row | Limit | Worst figure | Where | Source | Status |
| --- | --- | --- | --- | --- | --- |
| vout_tt | -2.575 to -2.425 V | -2.492 V | tt, 100 uA | extracted | met |
| vout | -2.575 to -2.425 V | -2.4898 to -2.5068 V | every corner, 10 and 100 uA | extracted | met |
| vout_mismatch | -2.575 to -2.425 V | -2.4854 to -2.5050 V | tt, 8 samples, 10 and 100 uA | extracted | met |
| ripple | 40 mV | 17.2 mV | ss_1v62_m40, 100 uA | extracted | met |
| ripple_mismatch (own) | 40 mV | 15.0 mV | tt, 100 uA, sample 1 | extracted | met |
| efficiency | 35 % | 33.44 % | ff_1v98_125, 100 uA | extracted | open |
| efficiency_tt_stretch | 45 % | 39.4 % | tt, 100 uA | extracted | stretch, missed |
| startup | 5 us | 3.70 us | ss_1v62_m40, 100 uA | extracted | met |
| startup_1v98 | 5 us | 3.64 us | ss_1v62_m40, 1.98 V, 100 uA | extracted | met |
| settling | 2 us | 1.42 us | ff_1v98_125 | extracted | met |
| overshoots | 1 | 0 | every corner | extracted | met |
| loadstep_drift_before (own) | 5 mV | 1.30 mV | ff_1v98_125 | extracted | met |
| loadstep_drift_after (own) | 0.5 mV | 0.025 mV | ff_1v98_125 | extracted | met |
| loadstep_skipping_before (own) | 0.02 | 0.0002 | ff_1v98_125 | extracted | met |
| stress | 5.5 V | 5.09 V | ss_1v62_m40, 1.98 V, no load | extracted | met |
| vrating (own) | 100 % | 110.3 to 118.8 % | ss_1v62_m40, 1.98 V, no load | extracted | open |
| pwell_forward (own) | 0.5 V | 1.119 V | ss_1v62_m40, 100 uA | extracted | open |
| pwell_forward_1v98 (own) | 0.5 V | 1.267 V | ss_1v62_m40, 1.98 V, 100 uA | extracted | open |
| pwell_forward_powerup (own) | 0.5 V | 0.951 V | tt, 100 uA, power-up | extracted | open |
| noload_current | 300 uA | 137 uA | tt | extracted | met |
| pump_headroom | -2.5 V | -2.861 V | ss_1v62_m40, 100 uA | extracted | met |
| phase_margin_10u | 55 deg | 75.7 deg | ff_1v98_125 | extracted, averaged | met |
| phase_margin_100u | 55 deg | 69.0 deg | ss_1v62_m40 | extracted, averaged | met |
| vout_drift (own) | 5 mV | 0.24 mV | ss_1v62_m40, 10 uA | extracted | met |
| vneg_before_enable (own) | 0.3 V | 0.0004 V | ff_1v98_125 | extracted | met |
| skipping_ended (own) | 0.02 | 0.0002 | ff_1v98_125, 100 uA | extracted | met |
| supply_split (own) | 358 uA | 376.4 uA | ff_1v98_125, 100 uA | extracted | open |
| skip_trip (own) | -2.70 to -2.585 V | -2.628 V | ss_1v62_m40 | schematic | met |
| skip_trip_mismatch (own) | -2.70 to -2.585 V | -2.605 to -2.680 V | tt, 8 samples | schematic | met |
| clkgen dead time (own) | 1.5 to 4 ns | 2.50 to 3.68 ns | ff_1v98_125, ss_1v62_m40 | extracted | met |
| clkgen switch and plate edge order (own, four rows) | 0.7 ns | 0.769 ns | ff_1v98_125, S2 before the plates | extracted | met |
| clkgen edge order at the slow and hot crossing (own, four rows) | 0.7 ns | 0.778 ns | ss_1v62_m40 at 1.98 V and 125 C, last plate before S1 | extracted | met |
| clkgen pulses and runts (own, three rows) | 20 ns, 0 | 21.0 ns, 0 | ss_1v62_m40 | extracted | met |
| clkgen_overshoot_high, _low (own) | 10 mV | 172.1 mV, 93.8 mV | ss_1v62_m40, 1.98 V | extracted | open |
| ragnegrail_core: drc, lvs, pex, pump_headroom, fault | | pass | every corner | extracted | met |
| core_area | | 198,452 um2 | drawn core | layout | stretch |
| model_agreement | 30 mV | 0.16 mV | ss_1v62_m40, 100 uA | model against extracted | met |
| model_vout (own) | -2.575 to -2.425 V | -2.4900 to -2.5048 V | every corner, 100 uA | model | met |
| model_3sigma_stretch | -2.54 to -2.46 V | -2.5119 to -2.4734 V | tt, 30 samples, mean and 3 sigma | model | stretch, met |
| ctrl_bench | 0 | 0 failures | directed and seeded cases | RTL, Verilator | met |
| ctrl_reset | 0 | 0 unknown outputs | after reset | RTL, Icarus | met |
| flow_violations | 0 | 0 | stock flow on sky130hd | routed control logic | met |
| setup_slack_slow, hold_slack_slow | 0 ns | 3.776 ns, 0.6135 ns | ss_n40C_1v60, 5 % derate | routed control logic | met |
| setup_slack_fast, hold_slack_fast | 0 ns | 4.6277 ns, 0.1462 ns | ff_n40C_1v95, 5 % derate | routed control logic | met |

The stability bench fits the pump's two-port to a transient of the extracted core and closes the small-signal loop with that averaged model ("extracted, averaged"). Its rail capacitance comes from an .ac of the core with its commands held at rest by sources, both plates low and every switch off: 34.6, 30.8 and 38.5 pF at tt, ss_1v62_m40 and ff_1v98_125. Before, the .ac ran at an operating point where the clock generator's latches could leave a plate high, and one such run read 78.8 pF at ss_1v62_m40 with margins of 78.3 and 66.1 degrees (design review case D4). The trip bench holds the divider and the comparator without the core, so its figures come from the schematic alone.

The regulation bench times start-up against the cycle average of its window, 6.5 to 7.5 us, where every point at 100 uA has settled within about 0.1 mV (note on start-up at 1.98 V). The load-step bench runs 6.5 us past the step and takes its final value from the last microsecond. The power-up bench ramps VDD in 0.1 us with EN tied to VDD, and its start-up from the end of the ramp (printed, no row) is 2.03, 4.37 and 2.95 us at tt, ss_1v62_m40 and ff_1v98_125. The regulation and power-up benches also print the largest forward bias of any n+ node in a switch stage's p-well, which the first switch edges after a stop take above 0.5 V (note on forward bias in the switch stages' p-wells).

The model (doc/notes/model.md) takes its parameters from block runs at the corner. The agreement bench runs it beside the whole regulator at 100 uA, whose output it matches within 0.08, 0.16 and 0.05 mV at tt, ss_1v62_m40 and ff_1v98_125. doc/datasheet.rst, written by `make datasheet` from the same run, puts the model's ripple, efficiency and noise estimate beside the transistors' and plots both against load. The control logic's bench, reset test and flow are described in doc/notes/ctrl-flow.md and run from the RTL.

Four planted faults are caught in that run. tests/faults/mt1_bulk_on_input.patch (MT1's p-well on its input-side node, drawn in the layout and the schematic alike) fails pump_headroom. tests/faults/missing_deep_nwell.patch (the switch block without its deep n-well) fails lvs of signoff/ragnegrail_core.toml. tests/faults/ctrl_run_from_present_state.patch (run registered from its own present state) fails ctrl_bench. tests/faults/divider_unit_in_top_string.patch (a divider unit moved from the bottom string to the top one) fails model_vout.

doc/crossings.rst records the block benches at the crossings of the ranges, run with `make crossings` on the extracted core and the fourth clock generator. Every crossing holds the pump headroom, skip trip, phase margin and clock generator function rows.

## Use

    make sim                              # whole pump regulated at 100 uA, typical corner
    make sim CORNER=ss VDD=1.62 T=-40     # any corner, supply and temperature
    make corners                          # every transistor bench at every corner
    make mismatch                         # the sign-off's 8 mismatch samples of the regulation and trip benches
    make crossings                        # block benches at the crossings of the ranges, outside CI
    make model                            # the model at every corner beside the transistors' output
    make sweep-load                       # whole regulator at 10 to 100 uA and every corner, into doc/sweep-load.rst
    make datasheet                        # doc/datasheet.rst and its plots from the last sign-off run
    make ctrl                             # control logic bench (Verilator) and reset test (Icarus)
    make flow                             # control logic through the stock OpenROAD flow on sky130hd
    make test                             # pytest, then signoff on every configuration, then the open items

`make layout` draws the pump core into build/layout/ragnegrail_core.gds, and `make layout-picture` redraws doc/ragnegrail_core_layout.png from it (see doc/notes/core-layout.md). `make drc`, `make lvs` and `make pex` run those checks of signoff/ragnegrail_core.toml on it, and `make pex` also runs the core bench at tt on the extracted core. `make extracted` writes the netlist that every transistor bench runs.

The model (model/ragnegrail_model.py, doc/notes/model.md) takes its parameters from short block runs at the corner and sample of its bench. `make model` runs the model and agreement benches at the three corners and prints the model's figures beside the output of the whole regulator from the same agreement runs. `make datasheet` runs `make test`'s sign-off first if build/signoff holds none.

## Sign-off

The project needs `signoff`, the team's sign-off command. `make test` runs `signoff run` on each configuration in signoff/ and prints signoff/pending, the list of everything not built or not met yet, each with its figure and reason. Only a last line of SIGNOFF PASS is signed off. Until the list is empty, `signoff run` ends in SIGNOFF OPEN or SIGNOFF FAIL, and this design is not signed off.

.ci/run installs what CI needs (make, patch, g++, perl, GNU time, pytest, numpy and PyYAML), checks for ngspice, Icarus, Verilator, KLayout with its Python module, Magic, Netgen, OpenROAD, Yosys and OpenROAD-flow-scripts, and runs `make test`. The control logic, its Verilator bench and its reset test are built from source on every run.

## CPU time

Each ngspice run uses one thread, and signoff runs eight at a time on this machine's eight cores. The whole clean-clone .ci/run of commit dc8c927 took 111.6 CPU-minutes (user and system time of the run and its children) and 17.0 minutes of wall time, with pytest, layout, DRC, LVS, extraction, the control logic's flow and the four planted faults included and nothing else on the machine. The same work took 110.2, 115.3 and 119.2 CPU-minutes in the runs of c3d2513, ba44aab and 104cf1d on the same machine, so a run can come within a few percent of the budget of 120 CPU-minutes.

signoff's run folders do not show a run's own CPU time. Each run is single-threaded and had a core of its own, so the table gives each run's wall time in that CI run, from the first to the last file of its folder, as its CPU time under CI's load. For the command benches the span starts when signoff writes the run's netlist, just before the command starts.

| Bench | Runs in CI | CPU per run, mean | Longest run |
| --- | --- | --- | --- |
| regulation | 29 | 1.98 min | 2.17 min |
| loadstep | 3 | 3.50 min | 3.58 min |
| powerup | 3 | 1.88 min | 1.92 min |
| supply | 1 | 2.28 min | 2.28 min |
| stability | 3 | 1.46 min | 1.46 min |
| agreement | 3 | 1.90 min | 1.93 min |
| trip | 3, and 8 samples | 0.70 min | 0.73 min |
| clkgen | 7 | 0.82 min | 0.87 min |
| core | 3, and 3 more for the planted fault | 0.63 min | 0.65 min |
| model | 3, 30 samples, and 3 more for the planted fault | 0.11 min | 0.12 min |
| ctrl | 1, and 1 more for the planted fault | 0.14 min | 0.15 min |
| flow | 1 | 1.08 min | 1.08 min |

A regulation run at tt and 100 uA took 2.08 minutes, within its budget of 2.5. The same design with the regulation window at 7 to 8 us and a 0.5 ns ceiling, with the load step run to 15 us at 0.4 ns and the power-up run to 8 us, took 139.5 CPU-minutes in the clean-clone run of bf86f54. The regulation, load-step and agreement decks now use a 1 ns ceiling, which moves their figures by less than 0.1 mV, 0.03 points of efficiency and 0.3 points of rating (note on the transient step). The KLU solver and the merged parallel devices of the extracted core, from earlier, stay. A looser charge tolerance was tried and taken out, because it broke the light-load rows at ff_1v98_125.

## Documents

- doc/design_review.rst keeps the findings on the plan and the row or run that covers each.
- doc/notes/ holds one short note per design failure met, with its cause and fix, and doc/notes/core-layout.md describes the drawn core.
- doc/crossings.rst keeps the block benches at the crossings of the ranges.
- doc/datasheet.rst is the datasheet, and doc/sweep-load.rst the load sweep at every corner.
