# ragnegrail

ragnegrail is a regulated -2.50 V rail for the SKY130 microcontroller. It delivers 10 to 100 uA into a 200 pF load from a 1.62 to 1.98 V supply over -40 to 125 C, for flash erase and the negative bias of the analog switches. The pump is a two-stage Dickson negative pump on cap_mim_m3_1 whose three nfet_g5v0d10v5 transfer switches each sit in an isolated p-well inside a deep n-well at VDD, with the bulk on the output-side node. A PMOS pass device sets the rail of the 1.8 V plate drivers, and a PMOS-input Miller amplifier closes the loop on the tap of a res_xhigh_po divider from the 1.2 V reference.

## Block diagram

```
            VREF                                      CLK  EN  RST_N
             |                                         |   |    |
   +---------+---------+                          +----+---+----+----+
   | ragnegrail_divider|---- TRIP ---> comp ----->| ragnegrail_ctrl  |--> READY
   |   12:25, Cff      |           (skip, -2.62 V)|  (RTL, d_cosim)  |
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
| ragnegrail_amp | spice/ragnegrail_amp.sp | error amplifier, Miller preset, pass current limit |
| ragnegrail_divider | spice/ragnegrail_divider.sp | 12:25 divider with TAP and TRIP, top switched to VSS while disabled |
| ragnegrail_comp | spice/ragnegrail_comp.sp | clocked skip comparator on TRIP |
| ragnegrail_ctrl | rtl/ragnegrail_ctrl.sv | synchroniser, bias enable, run, skip and READY |
| ragnegrail | spice/ragnegrail.sp | top level |

Each block has its estimated wire loads in a `_wires.sp` file beside it. The well junctions of the core are in spice/ragnegrail_junctions.sp (see doc/notes/core-well-diode-charge.md).

## Results

All figures come from one `signoff run signoff/ragnegrail.toml` on the schematic with estimated wire loads, before the core was drawn. The phase margins at ss_1v62_m40 (67.9 and 75.9 deg) come from a later `signoff sim` of the stability bench, after its fit learned to skip the first rail levels, and the skip trip rows from `signoff sim` of the trip bench at each corner and over 8 samples. Where a row holds at several points, the worst one is given. signoff/pending lists every row that is not met, with its figures.

| Row | Limit | Worst figure | Where | Status |
| --- | --- | --- | --- | --- |
| vout_tt | -2.575 to -2.425 V | -2.490 V | tt, 100 uA | met |
| vout | -2.575 to -2.425 V | -2.431 V; no value at ff_1v98_125, 10 uA | tt, 10 uA | open |
| vout_mismatch | -2.575 to -2.425 V | -2.421 V; one sample with no value | tt, 10 uA | open |
| ripple | 40 mV | 37.9 mV | ss_1v62_m40, 100 uA | met |
| ripple_mismatch (own) | 40 mV | 22.1 mV | tt, 100 uA, 8 samples | met |
| efficiency | 35 % | 38.3 % | ff_1v98_125, 100 uA | met |
| efficiency_tt_stretch | 45 % | 44.0 % | tt, 100 uA | stretch, missed |
| startup | 5 us | 4.77 us | ff_1v98_125, 100 uA | met |
| settling | 2 us | 1.73 us | tt | met |
| overshoots | 1 | 1 | tt | met |
| stress | 5.5 V | 4.83 V; no value at ss_1v62_m40, 1.98 V | ff_1v98_125, 1.98 V | open |
| vrating (own) | 100 % | 123 % | ff_1v98_125, no load | open |
| noload_current | 300 uA | 21.1 uA | tt | met |
| pump_headroom | -2.5 V | -2.838 V | ss_1v62_m40, 100 uA | met |
| phase_margin_10u | 55 deg | 61.7 deg | ff_1v98_125 | met |
| phase_margin_100u | 55 deg | 74.3 deg | ff_1v98_125 | met |
| vout_drift (own) | 5 mV | 12.7 mV at 100 uA, ss_1v62_m40 | ss_1v62_m40 | open |
| vneg_before_enable (own) | 0.3 V | 0.001 V | ff_1v98_125 | met |
| skipping_ended (own) | 0.02 | 0.24 | tt, 10 uA, sample 3 | open |
| supply_split (own) | 358 uA | 327 uA | ff_1v98_125, 100 uA | met |
| skip_trip (own) | -2.70 to -2.585 V | -2.604 V | ff_1v98_125 | met |
| skip_trip_mismatch (own) | -2.70 to -2.585 V | -2.592 V | tt, 8 samples | met |
| model_agreement, ctrl and flow rows | | not built yet | | open |

The planted fault (tests/faults/mt1_bulk_on_input.patch, MT1's p-well on its input-side node) fails pump_headroom as it should. The planted layout fault (tests/faults/missing_deep_nwell.patch, the switch block without its deep n-well) is listed in signoff/ragnegrail_core.toml against lvs, and can be caught only once the clean core passes lvs.

## Use

    make sim                              # whole pump regulated at 100 uA, typical corner
    make sim CORNER=ss VDD=1.62 T=-40     # any corner, supply and temperature
    make corners                          # regulation at every corner, 10 and 100 uA
    make mismatch                         # 8 mismatch samples at tt
    make test                             # pytest, then signoff on every configuration, then the open items

`make layout` draws the pump core into build/layout/ragnegrail_core.gds, and `make layout-picture` redraws doc/ragnegrail_core_layout.png from it (see doc/notes/core-layout.md). `make drc`, `make lvs` and `make pex` run those checks of signoff/ragnegrail_core.toml on it, and `make pex` also runs the core bench at tt on the extracted core. lvs and the core bench cannot pass until the clock generator is drawn. `model`, `datasheet` and `sweep-load` stop with a message until those steps exist.

## Sign-off

The project needs `signoff`, the team's sign-off command. `make test` runs `signoff run` on each configuration in signoff/ and prints signoff/pending, the list of everything not built or not met yet, each with its figure and reason. Only a last line of SIGNOFF PASS is signed off. Until the list is empty, `signoff run` ends in SIGNOFF OPEN or SIGNOFF FAIL, and this design is not signed off.

.ci/run installs what CI needs (make, patch, pytest, numpy), builds the control logic from source and runs `make test`.

## CPU time

CPU time of one run on this machine, read from the whole signoff run (8 runs at a time on 8 cores):

| Bench | Runs in CI | CPU per run |
| --- | --- | --- |
| regulation | 29 | 4.3 to 5.8 min |
| loadstep | 3 | 3.9 to 4.4 min |
| supply | 1 | 4.9 min |
| stability | 3 | about 1.3 min |
| trip | 3, and 8 samples | 4.5 to 5 min |
| core | 3, and 3 more for the planted fault | 0.7 to 1.0 min |

The whole `signoff run` took 171 CPU-minutes, 26 minutes on 8 cores, and the whole .ci/run on a clean clone took 31 minutes (186 CPU-minutes), both before the trip rows were added. A regulation run is above the 2 minutes that the plan allows, and this stays on the pending list.

## Documents

- doc/design_review.rst keeps the findings on the plan and the row or run that covers each.
- doc/notes/ holds one short note per design failure met, with its cause and fix.
