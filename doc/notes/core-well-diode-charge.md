# Charge created by the p-well diodes in simulation

## Design

Each transfer stage sits in its own p-well inside the core's deep n-well. The schematic carries the p-well to deep n-well junction of every stage as an instance of the kit's sky130_fd_pr__model__parasitic__diode_pw2dn, with its anode on the stage's output-side node (N1, N2 or VNEG) and its cathode on VDD. The junction is reverse biased by at least 1.8 V at all times, so it should add capacitance to the pump nodes and a leakage of nanoamperes.

## Failure

In ngspice the diode's two terminal currents do not match. A charge balance of the pump core did not close, and we traced it to these instances.

We measured it in a small deck outside the repository: one diode of 900 um2 and 136 um perimeter (stage 1's size) at ff and 125 C, with a 0 V source on each terminal.

| Anode drive, cathode at 1.98 V | Anode current (uA) | Cathode current (uA) |
|---|---|---|
| pulse -1.8 to -0.3 V, 20 MHz | -144.8 | -0.0067 |
| constant -1 V | -122.1 | 0.0007 |
| pulse as above, 27 C | -31.7 | -0.0069 |
| pulse, kit model card copied with rs = 0 | 0.0067 | -0.0067 |

The kit's model card gives the diode a series resistance far below an ohm. We take the cause to be the conductance of that resistance. It is so large that a rounding error at the limit of double precision in the voltage of the diode's internal node carries tens of microamperes, which the solver then treats as a real current into the anode. The copy with rs = 0 has no internal node and conserves charge. The error depends on rounding, so unrelated changes move it. Adding 0 V sources in series with the stage terminals, which changes no circuit, moved the core's output from -2.306 V to -2.338 V in the run below.

## Effect on the core

We ran the core alone at ff_1v98_125 with VRAIL held at 1.35 V by a source and a 100 uA load, on an instrumented copy outside the repository, averaging over 4 to 5 us (20 clock periods). The figures come from the schematic with estimated wire loads. The second column replaces the well and deep n-well diodes by copies of the kit's model cards with rs = 0.

| Figure | Kit diodes | rs = 0 copies |
|---|---|---|
| output (V) | -2.339 | -2.456 |
| current into N1 from the stage 1 well diode (uA) | 80.7 | 0.05 |
| current into N2 from the stage 2 well diode (uA) | -17.9 | 0.05 |
| current into VNEG from the stage 3 well diode (uA) | 29.4 | 0.00 |
| MT1 current to ground (uA) | 199.8 | 108.4 |
| rail current, both drivers (uA) | 393.5 | 271.7 |
| core VDD current, clock generator and gate pairs (uA) | 28.1 | 28.5 |
| efficiency from VDD, pass device lossless at this rail (%) | 28.0 | 41.3 |

With the kit's diodes the pump must carry away some 90 uA that no device supplies. It costs about 120 uA of rail current and 0.12 V of output, and it alone would sink the efficiency row at ff_1v98_125. With rs = 0 the balance closes: MT1 carries the load plus the 8 uA of gate charge that the MN switches return.

The error also slows the solver. The core bench at ss_1v62_m40 took 2.7 CPU-minutes with the kit's diodes and 0.9 with the rs = 0 copies, for outputs of -2.840 V and -2.838 V.

## Fix

The core now carries its well junctions as ragnegrail_pw2dn and ragnegrail_ps2dn, two small subcircuits beside the core. Each keeps the kit's junction capacitance, leakage and breakdown parameters, with the kit's corner switches, and leaves out only the series resistance, which at these currents drops nanovolts. So the junction still follows the corner and the temperature, and the stress figure still takes the p-well to deep n-well pair from the instance.

Carrying the junction as a fixed capacitor in the wire-load file also matched at ff_1v98_125 (178, 111 and 95 fF from N1, N2 and VNEG to VDD), but needed a value per corner and lost the junction from the stress pairs, so we did not take it.
