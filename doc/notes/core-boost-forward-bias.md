# Forward bias in the switch stages' p-wells

## Design

Each transfer stage sits in its own p-well on its output-side node inside the deep n-well at VDD. Every n+ region in that well must stay at or above the well. One that falls below it is the emitter of a vertical NPN, with the p-well as base and the deep n-well as collector, and the kit's models carry the junction's diode current but not that collector current from VDD.

| Well | Stage | n+ nodes other than the well itself |
| --- | --- | --- |
| N1 | 1 | ground (MT1's input side), MT1 gate |
| N2 | 2 | N1 (MT2's input side), MT2 gate, stage 2 boost node |
| VNEG | 3 | N2 (MT3's input side), MT3 gate, stage 3 boost node |

The regulation and power-up benches print pwell_forward_v, the largest p-well minus node voltage of any of these junctions over the whole run, and the junction that sets it. scripts/pwell_bias.py lists the junctions from the netlist that the run simulates, so the extracted core is covered under its own net names. The rows pwell_forward, pwell_forward_1v98 and pwell_forward_powerup hold the figure to 0.5 V, where a silicon junction begins to conduct at 125 C.

## Failure

We ran the regulation bench at 100 uA and the power-up bench with `signoff sim` on the extracted core, with the amplifier as it stood before the note on start-up at 1.98 V. Every figure was set by a boost node.

| Bench and point | pwell_forward_v | Set by |
| --- | --- | --- |
| regulation, tt | 1.105 V | stage 3 boost node |
| regulation, ss_1v62_m40 | 1.120 V | stage 3 boost node |
| regulation, ff_1v98_125 | 1.058 V | stage 3 boost node |
| regulation, tt at 1.98 V | 1.176 V | stage 3 boost node |
| regulation, ss devices at 1.98 V and -40 C | 1.258 V | stage 3 boost node |
| power-up, tt | 0.951 V | stage 2 boost node |
| power-up, ss_1v62_m40 | 0.958 V | stage 2 boost node |
| power-up, ff_1v98_125 | 0.902 V | stage 2 boost node |

A copy of the regulation deck that also wrote the junction voltages out, run on the same netlist, gave each junction at tt.

| Junction | Largest forward bias | Time above 0.5 V |
| --- | --- | --- |
| ground in the N1 well | 0.867 V | 64 ns |
| MT1 gate in the N1 well | 0.274 V | none |
| N1 in the N2 well | 0.890 V | 84 ns |
| stage 2 boost node in the N2 well | 0.878 V | 8 ns |
| MT2 gate in the N2 well | 0.269 V | none |
| N2 in the VNEG well | 0.862 V | 226 ns |
| stage 3 boost node in the VNEG well | 1.105 V | 4 ns |
| MT3 gate in the VNEG well | 0.141 V | none |

From 6 us to the end of the run, regulation and disable included, no junction exceeded 0.25 V at any of the three corners. The excess lies in the first microsecond or two after RUN rises.

With the present amplifier the clean-clone CI run of ba44aab gives 1.048 to 1.119 V at the regulation points of the output rows, 1.046 to 1.267 V at those at 1.98 V, each set by the stage 3 boost node, and 0.899 to 0.951 V at power-up, set by the stage 2 boost node.

A copy of the regulation bench that printed every junction, run with `signoff sim` at tt and 100 uA with the present amplifier, gave 0.866 V for ground in the N1 well, 0.857 V for N1 in the N2 well, 0.797 V for N2 in the VNEG well and 0.878 V for the stage 2 boost node, besides the stage 3 boost node's 1.112 V.

## Cause

Three effects add up.

- The boost node at rest. While RUN is low both S lines are high and MK is off, so nothing holds the boost node, and leakage through MK brings it to its well. At the regulation bench's operating point the stage 3 boost node sits on VNEG with S1 high. The first falling S1 then drops it by nearly VDD below VNEG, and the weak keeper, which conducts only once MP has lifted the MT gate, takes about 4 ns to bring it back. With the boost node on its well, MN is also off at rest and the MT gate floats (0.18 to 0.41 V on MT3 at tt).
- The first plate edges. At rest both plates are low. The first plate2 rise after RUN lifts N2 by nearly a rail while S2 is still high, so N2 rises above N1 before MT2 turns on, and the first falling S2 then drops the stage 2 boost node below N2 by what N2 gained. The first plate1 rise does the same to N1 against ground before MT1 turns on.
- The charge per cycle. Each switch closes with its input a charge step below its output, about the charge of the cycle over the series capacitance of the two nodes (32 pF between C1 and C2). In regulation, with about 110 uA through each switch, that is about 0.17 V. At tt VNEG moved from -0.1 to -1.45 V between 0.6 and 1.0 us into 200 pF and 100 uA, about 0.7 mA from the pump, and every input junction sat at 0.8 to 0.9 V in each cycle. N2 also rises by that step while S2 is high, which later lands the stage 2 boost node up to 0.6 V below N2.

The junctions clamp the last two near 0.8 to 1.0 V, so the peaks hide how large the steps are. Both come from the rail at which the pump starts. At enable the amplifier's Miller preset and the pass current limit bring VRAIL to VDD before RUN, and the pump runs from its first cycle at full rail.

## Fix

None is kept. The stages are as before, and the rows pwell_forward, pwell_forward_1v98 and pwell_forward_powerup stay on the pending list with their figures.

## Attempts

Attempts 1 to 3 were run on the extracted core with the added parts as bench-level instances on its nets, in the regulation bench at 100 uA and tt. Attempt 4 was drawn, extracted and run with `signoff sim`. Attempt 5 ran the schematic core in a deck of its own (below).

| Attempt | pwell_forward_v | Outcome |
| --- | --- | --- |
| 1. Pull-up of 0.42/4 um gated by RUN on both boost nodes | 0.980 V | The stage 3 boost node stayed within 0.144 V of VNEG. The stage 2 boost node still fell 0.98 V below N2 at its first S2, and rose 0.79 V above VDD at 0.69 us (0.55 V without the pull-up), forward-biasing the pull-up's p+ drain. |
| 2. Attempt 1 and 1 nF on VRAIL, as a slower rail | 0.978 V | The pass device still brought VRAIL to 1.71 V before RUN. |
| 3. Attempt 1 and VRAIL held under a ramp of 0.9 V/us from 0.6 us by an ideal clamp | 0.860 V | Below about 0.9 V of rail the plate drivers do not finish a swing in a half cycle, and VNEG did not move until 1.4 us. After that the input junctions still reached 0.72 to 0.86 V. A slower rail alone is no soft start. |
| 4. Pull-up MR of 0.42/10 um (pfet_g5v0d10v5) gated by RUN on the stage 3 boost node only, drawn under CB | 0.891 V (tt), 0.963 V (ss_1v62_m40), 0.809 V (ff_1v98_125) at 100 uA | Not kept, because it latches stage 3 off at light load (below). |
| 5. Ideal plate drivers and an ideal rail loop on a ramped target, in place of the drivers and the amplifier | 1.22 V at the boost nodes, 0.43 to 0.45 V at the transfer junctions with a 3 us ramp | Shows what a soft start could reach (below). |

Attempt 4 removed the stage 3 boost node's share at 100 uA, where the figures were then set by N1 in the stage 2 well and by the stage 2 boost node. It carried 0.26 uA at ss_1v62_m40 and added at most 0.13 V to the boost node in a single skipped cycle. RUN is low, though, for every skipped cycle, and at light load the comparator skips for microseconds after the start-up overshoot. At ss_1v62_m40 devices with 1.98 V and 10 uA, MR lifted the boost node towards VDD while VNEG sat near -2.7 V. When skipping ended, the falling S1 left the boost node some 3 V above VNEG, so MN held the MT3 gate at VNEG, MK stayed off with that gate and nothing brought the boost node down. MT3 stayed off, the pump delivered through MT3's junction, and the loop held VNEG at -2.4875 V with the rail at 1.647 V and 335 uA from VDD, against 1.267 V and 157 uA without MR (regulation bench, window 11 to 12 us, extracted core). A pull-up that acts only while the regulator is disabled would need BIAS_EN in the core, and after a quick re-enable with VNEG still negative it would lock the stage in the same way.

## What a cure needs

Attempt 5 is an analysis, not a circuit. We ran the schematic core's clock generator, stages and pump capacitors in a deck outside the repository, with 200 pF, a 100 uA sink and 370 kohm from VNEG to a 1.2 V source in place of the divider. Two ideal plate drivers, behavioural sources through 10 ohm, swing the plates by VRAIL at any rail. An ideal loop sets VRAIL from the error of VNEG against a target that ramps from 0 to -2.5 V from RUN. The deck starts from its operating point with RUN low, as the regulation bench does. The table gives the largest forward bias of the transfer junctions (the input-side node in each well) over the run.

| Target ramp | tt | ss_1v62_m40 | ff_1v98_125 |
| --- | --- | --- | --- |
| 2 us | 0.571 V | 0.574 V | 0.594 V |
| 3 us | 0.426 V | 0.431 V | 0.448 V |
| 4 us | 0.355 V | 0.357 V | 0.371 V |

Every figure was set by N1 in the N2 well, where the charge of a cycle meets the series capacitance of C1 and C2. The boost nodes reached 1.18 to 1.22 V at their first falling S edge in every run, while the rail was still near zero, so that share does not depend on the ramp at all. With the present plate drivers in the same deck and a 3 us ramp, the transfer junctions reached 0.77 V (tt), 0.88 V (ss_1v62_m40) and 0.64 V (ff_1v98_125) when the drivers began to swing, about 0.7 us after RUN.

The rows therefore need three changes, none of them in the stages.

- A soft start that ramps the target of VNEG over about 2.6 us or more. The start-up row allows 5 us from enable to within 2 %, and RUN and the loop's settling take part of that, so the ramp has little room above 3.5 us.
- Plate drivers whose swing follows the rail from near zero. The present drivers need about 0.9 V of rail before they swing, and their first swing comes at that size.
- A disabled state that leaves the boost nodes charged for the first falling S edge. With the S lines low while disabled, the keepers would hold each boost node on its well and the rise of S at enable would lift it by VDD. That needs the enable inside the core and a rest for skipped cycles that differs from the rest while disabled, and it would discharge VNEG through the three switches.

Each is new circuitry in the amplifier, the drivers or the clock generator. Within the stages, with the start at full rail and the present drivers, we see no cure, so the rows stay open with their figures.

The regulation bench's operating point leaves the clock generator in a phase with plate2 at VRAIL, which floats at 0.78 V with EN low. The first clock edges stop it, N2 drops about 0.5 V below VNEG, and the divider's current into VNEG then holds N2's junction in the VNEG well at 0.44 V until RUN rises. The power-up bench starts from ground and shows no such step.
