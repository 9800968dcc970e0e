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

The figures below come from one clean-clone run of .ci/run with an empty HOME (the whole `signoff run` on both configurations) of commit ed515e0. It ended SIGNOFF OPEN on signoff/ragnegrail.toml and SIGNOFF PASS on signoff/ragnegrail_core.toml, with exit 0. Every bench that holds the pump core ran the netlist extracted from its layout, so a figure marked "extracted" comes from the drawn core inside the regulator, whose other blocks are schematics with estimated wire loads. Where a row holds at several points, the worst one is given. signoff/pending lists every row that is not met, with its figures.

| Row | Limit | Worst figure | Where | Source | Status |
| --- | --- | --- | --- | --- | --- |
| vout_tt | -2.575 to -2.425 V | -2.492 V | tt, 100 uA | extracted | met |
| vout | -2.575 to -2.425 V | -2.4879 to -2.5056 V | every corner, 10 and 100 uA | extracted | met |
| vout_mismatch | -2.575 to -2.425 V | -2.484 to -2.506 V | tt, 8 samples, 10 and 100 uA | extracted | met |
| ripple | 40 mV | 19.4 mV | ss_1v62_m40, 100 uA | extracted | met |
| ripple_mismatch (own) | 40 mV | 16.8 mV | tt, 100 uA, sample 6 | extracted | met |
| efficiency | 35 % | 33.55 % | ff_1v98_125, 100 uA | extracted | open |
| efficiency_tt_stretch | 45 % | 39.3 % | tt, 100 uA | extracted | stretch, missed |
| startup | 5 us | 3.94 us | ss_1v62_m40, 100 uA | extracted | met |
| settling | 2 us | 1.48 us | ff_1v98_125 | extracted | met |
| overshoots | 1 | 1 | ff_1v98_125 | extracted | met |
| loadstep_drift_before (own) | 5 mV | 0.88 mV | ss_1v62_m40 | extracted | met |
| loadstep_skipping_before (own) | 0.02 | 0.0002 | ff_1v98_125 | extracted | met |
| stress | 5.5 V | 5.24 V | ss_1v62_m40, 1.98 V, 100 uA | extracted | met |
| vrating (own) | 100 % | 108.3 to 119.8 % | ss_1v62_m40, 1.98 V, no load | extracted | open |
| noload_current | 300 uA | 136 uA | tt | extracted | met |
| pump_headroom | -2.5 V | -2.861 V | ss_1v62_m40, 100 uA | extracted | met |
| phase_margin_10u | 55 deg | 78.3 deg | ss_1v62_m40 | extracted, averaged | met |
| phase_margin_100u | 55 deg | 66.1 deg | ss_1v62_m40 | extracted, averaged | met |
| vout_drift (own) | 5 mV | 1.21 mV | ss_1v62_m40, 100 uA | extracted | met |
| vneg_before_enable (own) | 0.3 V | 0.0004 V | ff_1v98_125 | extracted | met |
| skipping_ended (own) | 0.02 | 0.0002 | ff_1v98_125, 10 uA | extracted | met |
| supply_split (own) | 358 uA | 374.8 uA | ff_1v98_125, 100 uA | extracted | open |
| skip_trip (own) | -2.70 to -2.585 V | -2.628 V | ss_1v62_m40 | schematic | met |
| skip_trip_mismatch (own) | -2.70 to -2.585 V | -2.605 to -2.680 V | tt, 8 samples | schematic | met |
| clkgen dead time (own) | 1.5 to 4 ns | 2.50 to 3.68 ns | ff_1v98_125, ss_1v62_m40 | extracted | met |
| clkgen switch and plate edge order (own, four rows) | 0.7 ns | 0.769 ns | ff_1v98_125, S2 before the plates | extracted | met |
| clkgen pulses and runts (own, three rows) | 20 ns, 0 | 21.0 ns, 0 | ss_1v62_m40 | extracted | met |
| clkgen_overshoot_high, _low (own) | 10 mV | 172.1 mV, 93.8 mV | ss_1v62_m40, 1.98 V | extracted | open |
| ragnegrail_core: drc, lvs, pex, pump_headroom, fault | | pass | every corner | extracted | met |
| core_area | | 198,452 um2 | drawn core | layout | stretch |
| model_agreement, ctrl and flow rows | | not built yet | | | open |

The stability bench fits the pump's two-port to a transient of the extracted core and closes the small-signal loop with that averaged model ("extracted, averaged"). Its rail capacitance comes from an .ac at rest, where the clock generator's latches may settle either way. At ss_1v62_m40 that run read 78.8 pF where the run of commit 091a6e6 read 30.8 pF, so the phase margins there fell from 84.8 and 74.1 degrees (design review case D4). The trip bench holds the divider and the comparator without the core, so its figures come from the schematic alone.

The planted fault tests/faults/mt1_bulk_on_input.patch (MT1's p-well on its input-side node, drawn in the layout and the schematic alike) fails pump_headroom in that run, with -2.258 V at ss_1v62_m40. The planted layout fault tests/faults/missing_deep_nwell.patch (the switch block without its deep n-well) fails lvs of signoff/ragnegrail_core.toml.

doc/crossings.rst records the block benches at the crossings of the ranges, run with `make crossings` on the extracted core and the fourth clock generator. Every crossing holds the pump headroom, skip trip, phase margin and clock generator function rows.

## Use

    make sim                              # whole pump regulated at 100 uA, typical corner
    make sim CORNER=ss VDD=1.62 T=-40     # any corner, supply and temperature
    make corners                          # regulation at every corner, 10 and 100 uA
    make mismatch                         # 8 mismatch samples at tt
    make crossings                        # block benches at the crossings of the ranges, outside CI
    make test                             # pytest, then signoff on every configuration, then the open items

`make layout` draws the pump core into build/layout/ragnegrail_core.gds, and `make layout-picture` redraws doc/ragnegrail_core_layout.png from it (see doc/notes/core-layout.md). `make drc`, `make lvs` and `make pex` run those checks of signoff/ragnegrail_core.toml on it, and `make pex` also runs the core bench at tt on the extracted core. The core is drawn in full and passes drc and lvs (doc/notes/core-layout.md), and `make extracted` writes the netlist that the benches run. `model`, `datasheet` and `sweep-load` stop with a message until those steps exist.

## Sign-off

The project needs `signoff`, the team's sign-off command. `make test` runs `signoff run` on each configuration in signoff/ and prints signoff/pending, the list of everything not built or not met yet, each with its figure and reason. Only a last line of SIGNOFF PASS is signed off. Until the list is empty, `signoff run` ends in SIGNOFF OPEN or SIGNOFF FAIL, and this design is not signed off.

.ci/run installs what CI needs (make, patch, pytest, numpy), checks for ngspice, Icarus, KLayout with its Python module, Magic and Netgen, builds the control logic from source and runs `make test`.

## CPU time

Each ngspice run uses one thread, and signoff runs eight at a time on this machine's eight cores. The whole clean-clone .ci/run of commit ed515e0 took 95.9 CPU-minutes (user and system time of the run and its children) and 13.7 minutes of wall time, with pytest, layout, DRC, LVS and extraction included and nothing else on the machine. The budget is 120 CPU-minutes.

signoff's run folders do not show a run's own CPU time. Each ngspice run is single-threaded and had a core of its own, so the table gives each run's wall time in that CI run, from the first to the last file of its folder, as its CPU time under CI's load.

| Bench | Runs in CI | CPU per run, mean | Longest run |
| --- | --- | --- | --- |
| regulation | 29 | 2.07 min | 2.23 min |
| loadstep | 3 | 2.67 min | 2.72 min |
| supply | 1 | 2.47 min | 2.47 min |
| stability | 3 | 1.73 min | 1.76 min |
| trip | 3, and 8 samples | 0.72 min | 0.78 min |
| clkgen | 6 | 0.79 min | 0.82 min |
| core | 3, and 3 more for the planted fault | 0.72 min | 0.75 min |

A regulation run at tt and 100 uA took 2.13 minutes, within its budget of 2.5. The run of commit ff4d4f5 took 130.7 CPU-minutes and its regulation run at tt 2.73. Two changes brought the cost down (note on the transient step). The regulation and load-step decks select the KLU solver, and the extracted core has its parallel fingers and capacitor units merged into one instance each. Both left the figures of a regulation run at tt unchanged within 0.01 mV. A looser charge tolerance was tried as well and taken out, because it broke the light-load rows at ff_1v98_125.

## Documents

- doc/design_review.rst keeps the findings on the plan and the row or run that covers each.
- doc/notes/ holds one short note per design failure met, with its cause and fix, and doc/notes/core-layout.md describes the drawn core.
- doc/crossings.rst keeps the block benches at the crossings of the ranges.
