# No regulation at ss_1v62_m40 with VDD at 1.98 V

## What goes wrong

The stress and rating rows run every corner at 1.98 V. At ss_1v62_m40 with 1.98 V and 100 uA (slow devices at -40 C, schematic) VNEG averaged -1.61 V over the window, so the run gave no figures.

A rerun of the same deck with the inner nodes written out shows the sequence:

| Time | VNEG | Pass gate | VRAIL | Limit node K |
| --- | --- | --- | --- | --- |
| 1.5 us | -2.26 V | 0.00 V | 1.86 V | high |
| 2.0 us | -2.69 V | 0.35 V | 1.98 V | high, skipping |
| 3.5 us | -2.43 V | 1.26 V | 1.21 V | low |
| 5.0 us | -1.73 V | 1.04 V | 1.02 V | low |
| 6.5 us | -1.55 V | 0.77 V | 1.27 V | high again |

## Cause

The start-up overshoots to -2.69 V and the amplifier winds the gate up to 1.26 V, as at light load. The gate then has to come back down, and when it nears 0.8 V the pass current limit trips again. Its replica sits in saturation while the pass device works in triode with little headroom, and cold slow devices at 1.98 V put the trip point below the current that the pump needs. The loop then hunts between the limit and the integrator while VNEG sags.

## Still open

The limit needs more margin at this corner, for example a longer replica, and the light-load start-up fix bears on the same wind-up. Both change every row, so they wait for the next round of corner runs. The stress and rating rows list this point.

## Fix

The amplifier changes for light load (rail sink, skip boost, gate clamp, a 690 kohm Miller resistor) took away most of the wind-up, but the point still failed until the limit's reference went from 25 to 32 uA. A single `signoff sim` of the regulation bench at ss_1v62_m40, 1.98 V and 100 uA (schematic) then gave -2.481 V in the 7 to 8 us window, a drift of 4.7 mV and 5.18 V of stress. The attempts are in the light-load start-up note.

The same point later missed the start-up row, because the amplifier's PMOS bias came up late and the skip boost was too strong. The amplifier changed again for that, and the limit's reference is now 48 uA (note on start-up at 1.98 V).
