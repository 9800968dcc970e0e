# Efficiency on the extracted core

## Design

The efficiency row asks for 35 % at 100 uA, and the fast corner ff_1v98_125 is where it is tightest. The supply bench splits the VDD current of the whole regulator block by block, and our row supply_split holds its total to 358 uA, the current that gives 35 % there. On the schematic with estimated wire loads the regulator met both, with 38.0 % and 331 uA.

## What went wrong

With the drawn core in place the efficiency at ff_1v98_125 and 100 uA fell below the limit. The supply bench on the extracted core, before any change, split the current as follows.

| Item, uA | Schematic with estimated wire loads | Extracted core | Schematic without wire loads |
| --- | --- | --- | --- |
| pump core from VDD | 28.5 | 70.3 | 23.9 |
| drivers through the pass device | 283.8 | 300.6 | 228.2 |
| amplifier | 10.3 | 16.1 | 13.6 |
| total from VDD | 327.4 | 391.7 | 270.4 |
| efficiency, % | 38.2 | 32.1 | 46.4 |

The third column is `signoff sim signoff/ragnegrail.toml supply --corner ff_1v98_125 --schematic --samples 0` on the core with the first compacted clock generator, whose schematic holds devices only.

The drawn core carries three loads that the estimate left out or underrated.

- The clock generator's nets carried 931 fF of wiring and S1 and S2 110 and 133 fF, against the 40 and 30 fF of the estimate. Nearly all of it switches every cycle at VDD.
- The interleaved capacitor columns put 267 fF between plate1 and plate2 and 124 fF between n1 and n2. Both pairs swing in opposite directions.
- Each plate carries 630 to 690 fF to VSS, mostly its bottom plate, against 580 fF in the estimate.

## Attempts

All figures are from `signoff sim signoff/ragnegrail.toml supply --corner ff_1v98_125 --samples 0` on the extracted core, each run on the layout of its attempt.

| Attempt | Pump core, uA | Drivers, uA | Total, uA | Efficiency, % |
| --- | --- | --- | --- | --- |
| before any change | 70.3 | 300.6 | 391.7 | 32.1 |
| 1. generator placed along its signal flow, switching node loads removed, plate buses narrowed under the other capacitor's columns, S lines narrowed and spaced | 54.5 | 298.1 | 373.2 | 33.7 |
| 2. the fourth generator, which meets the clock generator rows on the extracted core | 61.3 | 306.2 | 388.2 | 32.4 |
| 3. capacitor columns grouped by capacitor | 61.3 | 292.0 | 373.6 | 33.6 |

Attempt 1 broke the generator's timing, so it is no candidate on its own. The retiming of attempt 2 (note on the clock generator timing on the extracted core) added skewed buffers, wider pull-ups and a wider driver PMOS, and its margins leave no room to take them out. Grouping the columns halved the plate-to-plate coupling to 89 fF and cut n1 to n2 to 83 fF.

The regulation bench at ff_1v98_125 and 100 uA gives the efficiency row itself. It read 32.0 % before any change, 32.4 % with attempt 2 and 33.6 % with attempt 3.

## Status

Efficiency and supply_split stay listed in signoff/pending. On the present generator the clean-clone CI run gave 33.55 % and 374.8 uA. About 17 uA more must go at ff_1v98_125. What is left is larger than a tweak.

- The clock generator is drawn device by device with every terminal brought to a shared channel. A generator of abutted gates with local wiring would carry a fraction of its 650 fF.
- S1 and S2 still carry about 105 fF each, 30 fF of it between each other, and where in the layout it lies has not been traced.
