# Extracted pump core in the regulator

## Design

Every simulation of the pump core runs the netlist extracted from its layout. Both configurations name build/layout/ragnegrail_core.gds as the core's layout and build/layout/ragnegrail_core_extracted.spice as its extracted netlist, so every bench that holds the core runs the drawn core, inside the whole regulator where the bench holds it. The other blocks are not drawn and keep their schematics with estimated wire loads.

The schematic of the core holds devices only. Its estimated wire loads and its well junction diodes were taken out when the core was drawn, because signoff's lvs refuses both as ideal elements (core layout note, section Well junctions).

## Building the netlist

`make extracted` draws the layout and runs layout/ragnegrail_core_extracted.py, which does three things.

1. It runs `signoff extract` on signoff/ragnegrail_core.toml with the configuration's own extracted netlist set aside (`-D core_extracted=`), so that it gets Magic's extraction with the schematic's net names. signoff writes nothing when the layout does not match the schematic, and the script then fails.
2. It measures the three p-wells on the GDS, each as a hole of the n-well inside the deep n-well, from the bottom of the switch block up, which is stage order.
3. It adds one capacitor from each p-well node (n1, n2, VNEG) to VDD before the `.ends` and writes the result.

`make sim`, `corners`, `mismatch`, `crossings`, `pex` and `signoff` all build it first. The netlist is a built file and is never committed.

## P-well junctions

The p-well to deep n-well junctions are reverse biased in operation, so we carry each as a capacitor. We take the kit's pw2dn junction at zero bias, which is its largest value, at the corner of the limits file that gives the most, and subtract the 120 aF/um2 that Magic's extraction style already puts between an isolated p-well and its deep n-well.

- The area term is sw_pw_dnw_cj, 3.824e-4 F/m2 at tt, 4.631e-4 at ss and 3.015e-4 at ff, and the sidewall term 3.743e-10 F/m scaled with it.
- Both follow the kit's temperature coefficients from 30 C, so ss at -40 C gives the largest.

The capacitor keeps the junction's load on the pump nodes but not its fall with reverse bias, which roughly halves it at the 3 V that a well sees in operation, nor its leakage. The pump therefore sees more well load than it really has. The deep n-well to substrate junction stays as Magic extracts it, a capacitor between VDD and VSS.

## Stress and rating pairs

The stress and voltage-rating figures must cover every device and junction of the netlist that a run simulates. The regulation and clock generator benches therefore generate their terminal pairs while they run. Their control section calls `scripts/stress_pairs.py --running`, which takes the deck of the ngspice process that called it, the extracted core included, and writes two scripts into the run folder. The first sets the list of nets to save, and the second computes the figures after the transient.

- The parser keeps the first definition of a subcircuit, as ngspice does, which is how the extracted core replaces its schematic.
- The junction capacitors (Cjunction) rate 5.5 V like the kit's well diodes.
- Magic's wiring elements (Cw, Rw and the ties that signoff adds) are not devices and are left out.

No pair list is committed any more. A run whose pairs cannot be generated stops with an ngspice error, and its figures are missing.
