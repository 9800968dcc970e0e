# Clock generator timing on the extracted core

## Design

The clock generator in use is the fourth one. It keeps the single dead-time chain and the per-phase run latches of the third generator (note on the clock generator's overshoot), and it takes its timing from three places.

- Both plate commands take the clock itself through a long poly resistor into the plate gate. P1 takes ckb, one inverter after ck, through 200 um, and P2 takes ck through 220 um, so both plates of a transition start together.
- A switch command turns off from the start of the chain (S1 from tap1, S2 from tap2) and turns on from its end (late and laten). The resistor delay in front of the plates sets how far the switch commands lead them.
- The last two stages of the chain are 168 um resistors into inverters of 0.84/1.68 um. Their delay is mostly resistor delay, which spreads less over the corners than gate delay. The inverter that gives phase 2 its late signal is twice the minimum as well.

Each switch command leaves its NOR through three inverters. The first two are skewed, slow to turn the switches off and fast to turn them on, which moves both ends of the dead time towards the plate edges. The windows and the plate gates have a pull-up of twice the minimum. The plate drivers' last PMOS is 48 um in 12 fingers instead of 34 um in 8, which shortens the rising plate at a 1.2 V rail.

Only RUN keeps a node load (10 x 10 um). The latch nodes carry none.

## Normal operation

When the clock rises, S2 turns off about 1.4 ns later at tt. P1 rises and P2 falls together after the resistor delay, and the plates follow after the drivers' delay. S1 turns on when the edge leaves the chain. The falling clock edge runs the same way with the phases swapped. The run latches open after the plate of their phase has fallen and close at the clock edge that starts the phase, as before.

## What went wrong

The third generator was tuned on the schematic with estimated wire loads. On the extracted core its nets carried 931 fF of wiring, 15 to 45 fF on nets driven by minimum gates and about 2.7 fF on each slow node. The clock generator bench on the extracted core (tt, before any change) gave these figures against the rows of our own.

| Figure | Extracted third generator | Row |
| --- | --- | --- |
| dead time, ns | 6.14 to 7.10 | 1.5 to 4 |
| shortest switch-on pulse, ns | 18.0 | at least 20 |
| last plate edge to S1 falling, ns | 0.79 | at least 0.7 |

The chain's slow stages and the gates after them slowed by different amounts, so scaling the chain alone did not help. Shortening the four chain resistors to 0.45 of their length brought the dead time back but left the plates behind S1.

A second fault showed once the chain was fixed. With its MIM loads and 30 fF of wiring, a run latch took about 4 ns to settle. A RUN edge just before a clock edge then set the latch after the window had closed and delayed the plate by up to 3 ns, which cut the last-plate-to-S1 margin to 0.09 ns at tt.

## Attempts

All figures are from `signoff sim signoff/ragnegrail.toml clkgen --corner C --samples 0` on the extracted core, each run's own layout extracted by `make extracted`.

1. The nine node loads of switching nets were removed, the chain resistors halved and the gate order compacted. The dead time at tt fell to 3.6 to 3.8 ns, but the plates came 0.23 ns after S1 turned on.
2. The short stage that made each plate fall later than the other rose was removed, and the switch commands turned off from the middle tap. At tt the dead time was 2.3 to 2.5 ns, but the switch-before-plate margins were 0.42 to 0.52 ns. At ss_1v62_m40 the dead time was 3.9 ns and one plate came 0.71 ns after S2 turned on.
3. The plates took their timing from the latch windows. Every row held at tt, but the dead time at ss_1v62_m40 was 5.35 ns, and the late latch described above showed.
4. The latch loads were removed, which ended the late latch, and the plate resistors grew to 200 um, which hides the latch's settling. The dead time at ss_1v62_m40 stayed at 4.1 to 4.4 ns, because the switch paths, mostly gate delay, and the plate paths spread differently over the corners.
5. The plates moved onto the clock with matched resistors, the chain's delay became mostly resistor delay, the switch buffers were skewed and the driver PMOS widened. Every function row held at the three corners, and this version ran in CI's clean-clone run. Its margins were 0.76 to 0.85 ns, and `make crossings` found two misses, S2 leading the plates by 0.64 ns at ss_1v62_m40_res_low and the last plate coming 0.699 ns before S1 turned on at ss_1v98_125.
6. The present generator lengthens the plate resistors by 20 um, which moves the plates later inside the dead time, and the chain stages by 3 um. Phase 2's late inverter doubled, which shortens that phase's dead time at the slow corner. Every function row holds at the three corners and at the four crossings.

## Figures of the present generator

These come from the clock generator bench on the extracted core, at each corner's own supply, and the overshoot figures at 1.98 V.

| Figure | tt | ss_1v62_m40 | ff_1v98_125 |
| --- | --- | --- | --- |
| dead time, ns | 2.72 to 2.86 | 3.61 to 3.68 | 2.50 to 2.62 |
| S1 rise to plate, S2 rise to plate, ns | 0.99, 0.96 | 1.03, 0.92 | 0.81, 0.77 |
| plate to S2 fall, plate to S1 fall, ns | 1.01, 0.86 | 1.35, 1.16 | 0.92, 0.78 |
| shortest plate-high pulse, ns | 24.8 | 24.4 | 24.7 |
| shortest switch-on pulse, ns | 22.0 | 21.0 | 22.4 |
| runts | 0 | 0 | 0 |
| highest net above VDD at 1.98 V, mV | 119.3 (reset2n) | 172.1 (reset1n) | 105.7 (ckn) |
| lowest net below VSS at 1.98 V, mV | 60.8 (reset2n) | 93.8 (reset2n) | 45.4 (enable2n) |

At the crossings of doc/crossings.rst the smallest margin is 0.75 ns (S2 before the plates at ss_1v62_m40_res_low) and the longest dead time 3.29 ns.

## Caveats

- The smallest margins are 0.75 to 0.78 ns against 0.7 ns. Mismatch is not run on this bench.
- With ss_1v62_m40 devices at 1.98 V, a point that no function row holds, the last plate edge comes 0.42 ns before S1 turns on. The regulation bench there at 100 uA starts in 5.47 us and shows 55 mV of ripple in its window, against 3.95 us and 21.8 mV at that corner's own 1.62 V.
- The overshoot rows are further from their 10 mV than with the third generator, because the node loads are gone. The latch nodes now set the worst figure.
- The skewed buffers, the wider pull-ups and the driver PMOS cost supply current (note on efficiency on the extracted core).
