# Clock generator nodes beyond the rails, runts and late plates

## Design

The clock generator is a cross-coupled NOR pair on VDD whose feedback runs through two chains of four long-channel stages. A run latch, open only while the clock is low and both phases are off, passes RUN to the switch and plate commands. The plate commands are timed from a separate chain on the clock.

## What goes wrong

The voltage-rating figure of the regulation bench holds every 1.8 V device to 1.98 V on each terminal pair. It reads 109 % at tt and 1.8 V and 120 to 123 % at 1.98 V, set by node c5 of the plate delay chain against ground, which swings to 2.17 V and -0.35 V at tt. A fast inverter drives a long-channel stage, whose gate-to-drain charge kicks its lightly loaded output before the stage can answer.

The clock generator bench (benches/clkgen.sp) runs the core with its rail at 1.2 V and then at VDD, and walks RUN across the whole clock cycle at each rail. On the first generator it shows two more faults. Figures are from `signoff sim` of that bench on the schematic.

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

- A plate still moves after the other stage's switch has turned on, most at a 1.2 V rail, where the drivers' rising edge is slowest.
- RUN edges that fall late in a phase let runt pulses through to the plates and switch commands.

## Attempts

1. Splitting each long-channel device of the slow stage into a short device at the output and a long one at the rail brought c5 to 2.11 V and -0.19 V only, and moved the dead time. It was dropped.
2. A reworked generator was built with 0.15 um devices throughout, a res_high_po resistor and a small MIM load on met3 in each dead-time stage, stack nodes tied to the opposite rail, one run latch per phase, and plates advanced by one stage against the drivers' slow rising edge. On the clkgen bench it had no runts, every plate edge cleared its switch edges by 0.78 ns or more, and the nets stayed within 59 mV above VDD and 18 mV below VSS at 1.98 V. The dead time at ss_1v62_m40 was 4.79 ns against the 4 ns budget. Its node loads cost supply current, and the whole regulator at ff_1v98_125 and 100 uA then gave 35.25 % efficiency against the specification's 35 % (38.1 % with the first generator), with 355 uA in the supply bench against the 358 uA of our own row. The regulation rating figure fell to 108 % at tt and 1.98 V but stayed at 118 % at ss_1v62_m40 and 1.98 V. We kept the first generator, because that margin on a binding row would not survive the extracted core's wiring.

## Still open

The rework has to find its node loads without the supply current, for example by slowing only the edges that drive the long-channel and stack nodes and by sharing one chain between the plate and switch timing. The clkgen rows that the first generator misses, and vrating, stay on the pending list with the figures above.
