# Rail current of the pump at the light-load point

## What we ran

The pump two-port note found the core's rail current turning negative below a rail of about 1.23 V, and the light-load loop had no closed state. To find where the current goes, we ran the core alone at tt with VRAIL held by a source through 20 ohm and VNEG held at -2.50 V through 100 ohm and 200 pF, with zero-volt sources in series with each driver's rail pin, each stage's VDD pin and the pump nodes. Each figure below is the average over the ten clock periods from 2.51 to 3.01 us (schematic with estimated wire loads, ngspice on the tt header of the regulation bench). Positive rail and driver currents are drawn from VRAIL, positive output current is taken out of VNEG.

| VRAIL (V) | Rail current (uA) | Driver 1 (uA) | Driver 2 (uA) | Output current (uA) | VDD, three stages (uA) |
| --- | --- | --- | --- | --- | --- |
| 1.219 | -5.7 | -0.6 | -5.4 | -35.8 | 7.6 |
| 1.258 | 58.6 | 31.6 | 26.7 | 4.3 | 7.6 |
| 1.297 | 125.7 | 65.2 | 60.4 | 28.5 | 7.5 |
| 1.345 | 213.0 | 108.8 | 104.0 | 71.3 | 7.5 |

Split by phase, each driver draws about 15 to 17 uA from the rail during the other plate's half cycle at every level, which is the short-circuit and input current of its own chain. The plate charge itself flows in the driver's own high half cycle and grows with the output current, at about 2.3 uA of rail current for each microampere delivered.

## What it shows

- At the light-load point (13.5 uA out of VNEG with 10 uA of load and the divider) the rail draws about 80 uA, interpolated between the 1.258 V and 1.297 V levels. The pump returns no current into the rail there, and the pass device conducts. The stability bench's 10 uA point (1.276 V, 97 uA) agrees.
- Below a rail of about 1.24 V the pump runs backwards. Its switches are driven actively, so with VNEG beyond what the rail supports they carry charge from VNEG back to the rail, and the rail current turns negative (-5.7 uA at 1.219 V while 35.8 uA flows into VNEG). This is the returned current that the two-port staircase saw at its lowest levels. The gate-drive charge into the pump nodes (the stages draw 7.5 uA from VDD in all) is too small to explain it.
- The light-load failure therefore did not come from a leak into the rail. It came from the state the start-up left behind: the comparator skipped, the pump drew no rail current, and nothing could bring the rail down, while the integrator wound the pass gate up. The fix is described in the light-load start-up note.
