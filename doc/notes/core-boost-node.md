# Boost node of stages 2 and 3

## Design

In stages 2 and 3 the gate of MN (the switch that pulls the MT gate down to the output-side node OUT) is not driven by a logic gate. It is the boost node, which S_k reaches only through the boost capacitor CB (a 12 x 12 um cap_mim_m3_1, about 0.29 pF). Nothing else ties the boost node to a fixed potential, so it has no DC path of its own. The keeper MK (nfet_g5v0d10v5, 0.42/2 um, in the stage's p-well) gives it one. Its gate sits on the MT gate, its drain on the boost node and its source on OUT.

## Normal operation

- While MT conducts, S_k is low and the MT gate is high, so MK is on and parks the boost node on OUT. MN sees zero gate drive and stays off, and MP holds the MT gate at VDD.
- When S_k rises, CB lifts the boost node by nearly VDD above OUT, so MN turns on and pulls the MT gate down to OUT. MK turns off with the MT gate, so the boost node keeps its charge for the rest of the half cycle while OUT moves with the plate edges.
- When S_k falls, CB drops the boost node below OUT. MP lifts the MT gate, MK turns on again and restores the boost node to OUT before the next boost. After a stop the boost node rests on OUT, so the first falling S_k drops it about 1.1 V below its p-well for a few nanoseconds (note on forward bias in the switch stages' p-wells).

The keeper is long and weak on purpose. It must let the boost outlast the half cycle at 125 C, and it must not discharge CB in the short time between S_k rising and MN turning the MT gate, and so MK, off.

## What goes wrong without the keeper

We ran the core bench (pass device fully on, 100 uA) at tt on two copies of the design outside the repository, with probes added on the boost nodes and MT gates. One copy was unchanged and in the other MK was removed from both boosted stages. The figures come from the schematic with estimated wire loads, over the bench's loaded window of 2.5 to 3 us.

| Figure | With MK | Without MK |
|---|---|---|
| vout_full_v (V) | -3.226 | -2.255 |
| supply current at full rail (uA) | 402 | 482 |
| boost node above N2, stage 2 (V) | -0.17 to 3.46 | 1.20 to 4.80 |
| boost node above VNEG, stage 3 (V) | -0.17 to 1.67 | 2.22 to 4.03 |
| highest MT2 gate above N2 (V) | 3.49 | 0.97 |
| highest MT3 gate above VNEG (V) | 5.13 | 0.16 |

Without MK the boost node keeps the level that it had when the run started, near ground, and only swings by S_k around it. OUT meanwhile moves 1 to 2.5 V below ground. MN then sees a positive gate drive through the whole cycle and never turns off. MP and MN fight, so the MT gate never climbs more than a fraction of a volt above its source and MT3 barely conducts. The crowbar current from VDD through MP and MN lands in the pump nodes and has to be pumped out again. The output misses -2.5 V at tt by 0.25 V, and the supply current still rises by a fifth although the output delivers less power.

The gate oxide of MN also takes the whole boost level above OUT, 4.8 V at tt and 1.8 V of supply, which leaves little of the 5.5 V stress margin at 1.98 V.

In silicon the node would drift with junction and gate leakage instead of sitting at its start-up level, which is no better. A keeper is therefore needed in every boosted stage. Stage 1 does not need one, since N1 rests at ground while MT1 conducts and S_1 drives MN1 directly.
