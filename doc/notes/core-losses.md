# Where the pump core spends its supply

## Method

We ran the core alone at ff_1v98_125, the corner that binds the efficiency row, with a 100 uA load and VRAIL held at 1.35 V by a source, near the rail that regulation needs there. The runs used an instrumented copy of the core outside the repository, with 0 V sources on the clock generator's groups, each driver's rail and last stage, each plate, and every terminal of the three stages. Currents are averaged over 4 to 5 us (twenty clock periods). All figures come from the schematic with estimated wire loads.

The kit's p-well diodes create charge in ngspice (see the note on charge created by the p-well diodes), which adds about 120 uA of rail current at this corner. The breakdown below therefore uses copies of the kit's diode model cards with rs = 0, which conserve charge. With the kit's diodes the same core draws 394 uA from the rail instead of 272 uA.

## Breakdown

| Item | uA | Notes |
|---|---|---|
| pump charge, 2 x 100 uA | 200.0 | the load's charge, once per capacitor |
| bottom plates | 31.3 | computed, 0.58 pF estimate per plate swung by VRAIL at 20 MHz |
| top plates and returned gate charge | 32.8 | measured plate charge less the two rows above |
| driver input stages | 6.2 | first three stages of both drivers |
| last-stage shoot-through | 1.3 | rail charge of the last stage not delivered to the plate |
| clock generator | 20.4 | see below |
| MT gate charge through MP | 8.1 | the MN switches return it into N1, N2 and VNEG |
| total from VDD | 300.2 | 41.3 % efficiency with the pass device counted at 1.98 V |

The clock generator alone takes more than the 12 uA that the supply budget (ragnegrail architecture, Budgets) allows for the clock generator, comparator, logic and buffers together.

| Clock generator group | uA |
|---|---|
| S_1 and S_2 output inverters | 6.0 |
| plate timing chain and plate NOR gates | 3.8 |
| dead-time delay chains | 3.1 |
| S NAND gates and first inverters | 2.6 |
| run latch | 1.8 |
| cross-coupled NOR pair | 1.8 |
| clock input inverters | 1.3 |

## Size trials

We tried two size changes on patched copies. Each was judged by the core bench at ss_1v62_m40 for headroom, by the instrumented run above for supply, and by a timing run of the core bench at ss_1v62_m40 with the rs = 0 diode copies. The timing run measures, after 2.5 us, how long before its plate edge each MT gate falls to 0.5 V above its source. The plate edge is taken where the falling plate crosses 1.4 V or the rising plate crosses 0.1 V.

| Change | Efficiency at ff (%) | VDD and rail current at ff (uA) | vout_full_v at ss, kit diodes (V) | vout_full_v at ss, rs = 0 (V) | MT1, MT2, MT3 off before the plate edge at ss (ns) |
|---|---|---|---|---|---|
| none | 41.32 | 300.2 | -2.8402 | -2.8377 | 0.85, 0.41, 0.08 |
| S_1 and S_2 output inverters halved (wn 2.5 to 1.25, wp 6 to 3) | 41.49 | 299.0 | -2.8364 | -2.8366 | 0.58, 0.24, -0.76 |
| MT1 40 to 32 um, stage 1 well 900 to 756 um2 | 41.40 | 299.0 | -2.9046 | -2.8278 | 0.96, 0.42, 0.09 |

Halving the S output inverters saves 1.3 uA of clock generator current and leaves the headroom where it was, but MT3 then turns off 0.76 ns after plate 2 has started to rise. That breaks the rule that every MT is off before its plates move, so the change is rejected. Its headroom barely moved, so the headroom row alone would not have caught it.

Narrowing MT1 saves 1.2 uA of parasitic charge, is worth 0.08 points of efficiency and costs 10 mV of headroom. It is safe but not worth a change. The 65 mV that it seems to gain at ss with the kit's diodes is the diodes' error moving with the well's area, not the circuit.

MT3 turns off only 0.08 ns before plate 2 moves even at the present sizes. Any change that slows S_1, loads it, or weakens MN3's boost must be checked against this margin at ss_1v62_m40.

Neither trial touches the large items. The bottom plates are set by the capacitor arrays' parasitic, and the top plates mostly by the 0.25 pF wiring estimate and the p-well junctions. In simulation the largest item by far is the diodes' error, which the fix proposed in that note removes.
