# Clock generator nodes beyond the rails, runts and late plates

## Design

This note covers the first three clock generators. The fourth, which replaced the third once the core was drawn and extracted, is described in the note on the clock generator timing on the extracted core. The third generator times both phases from a single dead-time chain of four slow stages on the clock. Each slow stage is a res_high_po resistor into a minimum inverter, and the resistor's own capacitance loads the node that drives it. A phase's switch command turns on when the clock and the chain's output agree and the phase's run latch holds go, so the two switch commands can never be on together, and the dead time is the chain's delay.

| Port | Direction | Function |
| --- | --- | --- |
| CLK | input | 20 MHz clock, phase 1 while high |
| RUN | input | from the control logic's kit buffer, taken once a phase |
| S1, S2 | output | switch commands, high means the transfer switches are off |
| P1, P2 | output | plate commands to the two drivers |

## Normal operation

When the clock rises, S2 rises at once. After the second slow stage P1 rises, and P2 falls a short stage and two inverters later. S1 falls when the edge leaves the fourth stage. The falling clock edge runs the same way with the phases swapped. The rising plate leads because the drivers' rising edge is the slower one.

Each phase has its own run latch. It is open from the fall of its plate until the clock edge that starts the phase, so a phase after any RUN edge is either whole or absent. Stopped, both S are high and both P are low.

## Keeping nodes within the rails

A stage's output is kicked beyond its rail by its Miller time constant times the slope of its input. We keep the slopes low where they matter and spend little charge on it.

- Every device has a 0.15 um channel. Long channels make the Miller constant many times larger.
- A resistor's slow node feeds one inverter only. The plate gates take their timing input through a resistor too, since go only moves while that input holds the plate low.
- In a NOR the input that holds the gate open while the other switches the output sits at the top of the stack, and in a NAND at the bottom. Its channel then lies between two nodes that stay put.
- Each stack node is tied to the opposite rail while its rail-side device is off. The NOR's top device is 1.68 um wide and the one at the output 0.42 um, which holds the stack node against both inputs.
- RUN, the run latch nodes and the go outputs carry square MIM loads of 3 to 10 um a side. They hold still while the pump runs, so those loads cost current only at RUN edges.
- Nine switching nodes carry a 2 x 2 um MIM load (ckn, the two late plate taps, plate1n, plate2n, both windows and both switch enables).

## What went wrong with the first generator

The first generator was a cross-coupled NOR pair with two chains of four long-channel stages, one run latch and a separate plate chain on the clock. The voltage-rating figure of the regulation bench holds every 1.8 V device to 1.98 V on each terminal pair. It read 109 % at tt and 1.8 V and 120 to 123 % at 1.98 V, set by node c5 of the plate chain, where a fast inverter drove a long-channel stage.

The clock generator bench (benches/clkgen.sp) runs the core with its rail at 1.2 V and then at VDD, and walks RUN across the whole clock cycle at each rail. These figures are from `signoff sim` of that bench on the schematic.

| Figure | tt | ss_1v62_m40 | ff_1v98_125 |
| --- | --- | --- | --- |
| dead time, ns | 2.05 to 2.08 | 2.79 to 2.81 | 1.78 to 1.79 |
| S1 rise to plate, S2 rise to plate, ns | 1.21, 1.06 | 1.73, 1.44 | 0.94, 0.90 |
| plate to S2 fall, plate to S1 fall, ns | -0.05, 0.49 | -0.20, 0.06 | -0.04, 0.51 |
| shortest plate-high pulse, ns | 0.59 | 24.2 | 0.31 |
| shortest switch-on pulse, ns | 22.9 | 22.1 | 23.1 |
| runts | 31 | 32 | 0 |
| highest net above VDD at 1.98 V, mV | 363 | 315 | 411 |
| lowest net below VSS at 1.98 V, mV | 355 | 383 | 327 |

## Attempts

1. Splitting each long-channel device of the slow stage into a short device at the output and a long one at the rail brought c5 to 2.11 V and -0.19 V only, and moved the dead time. It was dropped.
2. A reworked generator kept the NOR pair and its two chains, with 0.15 um devices, a res_high_po resistor and a 3 x 3 um MIM load in every dead-time stage, MIM loads on every other node, tied stack nodes and one run latch per phase. It had no runts, every plate edge cleared its switch edges by 0.78 ns or more, and the nets stayed within 59 mV above VDD and 18 mV below VSS at 1.98 V. The dead time at ss_1v62_m40 was 4.79 ns against the 4 ns budget. Its loads raised the generator's current from about 28 to 52 uA at ff_1v98_125, and the whole regulator there at 100 uA gave 35.25 % efficiency against the specification's 35 %, with 355 uA in the supply bench against the 358 uA of our own row. It was not kept.
3. The third generator shares one chain between both phases and the plates, and loads only the nodes listed above. It meets every function row of the clkgen bench at all three corners and costs about 3 uA more than the first generator. We kept it.

## Figures of the third generator

All figures are from the schematic with estimated wire loads, from `signoff sim` runs on that netlist. The clkgen rows run at each corner's own supply, and the overshoot rows at 1.98 V.

| Figure | tt | ss_1v62_m40 | ff_1v98_125 |
| --- | --- | --- | --- |
| dead time, ns | 2.81 to 2.86 | 3.72 to 3.86 | 2.52 to 2.55 |
| S1 rise to plate, S2 rise to plate, ns | 0.97, 0.95 | 1.39, 1.31 | 0.79, 0.78 |
| plate to S2 fall, plate to S1 fall, ns | 1.18, 0.84 | 1.32, 0.75 | 1.22, 0.98 |
| shortest plate-high pulse, ns | 25.4 | 25.2 | 25.3 |
| shortest switch-on pulse, ns | 22.0 | 21.0 | 22.4 |
| runts | 0 | 0 | 0 |
| highest net above VDD at 1.98 V, mV | 30.2 (set2n) | 45.5 (set2n) | 28.4 (set1n) |
| lowest net below VSS at 1.98 V, mV | 32.8 (xt2.slow) | 40.9 (enable2n) | 19.8 (plate1s) |
| bench rating figure at 1.98 V, % | 102.4 | 103.1 | 101.4 |

The bench's rating figure at 1.98 V is set by the latch set nodes at ss_1v62_m40 and ff_1v98_125, and by a plate driver at tt.

The whole regulator at ff_1v98_125 and 100 uA:

| Figure | First generator | Third generator |
| --- | --- | --- |
| supply bench, idd_total_ua, uA | 328 | 330.8 |
| supply bench, efficiency_pct, % | | 37.97 |
| regulation bench, efficiency, % | 38.1 | 37.81 |
| regulation bench, vrating at 1.98 V, % | 123 | 109.1 |

The regulation run at ff_1v98_125 and 100 uA also gave -2.5045 V, 14.8 mV of ripple and a 3.70 us start-up. Its rating figure is now set by the skip comparator's reset device. We ran neither tt nor ss_1v62_m40 at 1.98 V, nor the 0 uA point of that row. The core bench at ss_1v62_m40 gives a full-rail output of -2.842 V (pump_headroom, at most -2.5 V), against -2.838 V with the first generator.

## Caveats

- The 10 mV overshoot rows are still missed. The remaining kicks, 20 to 46 mV, are spread over twenty or so nodes, mostly the latch set nodes, the short plate taps, the plate commands and the NOR stack nodes. Bigger loads there cost supply current twice, once for their own charge and once in the crowbar current of the switch drivers they slow. A trial with 3 x 3 um loads on the switch enables and 2 x 2 um loads on the set nodes cut the worst net at ss_1v62_m40 and 1.98 V from 45.5 to 41.9 mV only, raised the supply bench to 333.2 uA, lowered its efficiency to 37.70 % and stretched the dead time at ss_1v62_m40 to 4.03 ns. We dropped it.
- At ss_1v62_m40 the plate-to-S1 margin is 0.75 ns and the longest dead time 3.86 ns, close to both limits. With that corner's devices at 1.98 V, a point that no clkgen row holds, the plate-to-S1 margin falls to 0.40 ns and plate-to-S2 to 0.67 ns, because the faster logic shortens the chain while the drivers at a 1.2 V rail stay slow.
- The bench holds VNEG at -2.0 V while the rail is at 1.2 V and at -2.5 V at full rail. Held beyond what the pump reaches, the pump runs backwards and its well junctions load the plates as the regulator never does.
