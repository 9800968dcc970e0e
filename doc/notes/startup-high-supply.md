# Start-up at 1.98 V with slow devices

## What went wrong

At ss_1v62_m40 devices with the supply at 1.98 V and 100 uA, VNEG came within 2 % of its settled value 5.84 us after enable, against 5 us. The start-up row ran at each corner's own supply only, so slow devices were timed at 1.62 V (3.94 us). The regulation bench also took its final value from a window of 6 to 7 us, which at this point was still 29 mV short of the settled output and drifted 18 mV, so a start-up timed against it read short.

The figures come from `signoff sim` of the regulation bench on the extracted core, with the window moved to 11 to 12 us (drift 0.011 mV there), averaged over 0.25 us.

| Time after the start of the run | What happened |
| --- | --- |
| 0.2 us | EN rises, the Miller preset pulls the pass gate to 0 V and the rail goes to VDD |
| 0.5 to 1.5 us | the pump runs open loop at full rail, VNEG passes -2.5 V near 1.5 us |
| 2.0 to 3.25 us | VNEG at -2.65 to -2.76 V while the comparator skips 40 to 100 % of the cycles, the gate winds up from 0 to 1.07 V |
| 3.5 us | skipping ends with the rail at 1.29 V against its working 1.36 V |
| 4.5 us | VNEG sags to -2.34 V, and the gate comes back to 0.87 V with the slow tail of the integral corner |

At 10 uA and -40 C the same sequence ran longer. With ss devices VNEG overshot to -2.82 V, sagged to -2.22 V and was not settled 12 us after enable.

## Cause

Three things added up.

- The amplifier's PMOS bias node PB starts at VDD while disabled. At ss and -40 C the bias mirror carries about 0.25 uA, and it had to pull the 4 um long gates on PB down by about 1.15 V. PB reached its working level only 2.3 us after enable. Until then the amplifier had no tail current and no second-stage load, so the pass current limit could not lift the gate and the pump ran open loop. At 1.98 V the full rail is 1.96 V, and each pumped cycle near the trip point moves VNEG by over 0.1 V, so the skip comparator's cycle of latency let VNEG run far past its trip point.
- The 1 uA skip boost lifted the gate by 0.28 V within a skipped cycle and left it about 60 mV higher after it (tt, pump as its averaged two-port). It wound the gate past its working point while the pump skipped.
- VNEG then recovered with the 0.9 us time constant of the integral corner (note on the load-step recovery).

## Fix

All changes are in the amplifier.

| Part | Before | Now |
| --- | --- | --- |
| PMOS diode, tail and sink reference on PB | 4/4 um | 2/2 um |
| second-stage load on PB | 12/2 um | 6/1 um |
| skip boost | 1 uA | 0.25 uA, 0.21 V within a skipped cycle and 23 mV after it |
| Miller capacitor | 1.3 pF | 0.65 pF (note on the load-step recovery) |
| pass current limit reference | 32 uA | 48 uA |

PB now settles about 1.1 us after enable at ss and -40 C. With the amplifier awake that early, the current limit holds the gate during the ramp, which at ss_1v62_m40 and 1.62 V slowed start-up to 4.41 us with the 32 uA reference. The 48 uA reference brings it back to 3.70 us.

Start-up at 100 uA is now 1.92 us at tt, 3.70 us at ss_1v62_m40 and 2.95 us at ff_1v98_125, and 1.68 us (tt) and 3.64 us (ss devices) at 1.98 V. At the crossings of the ranges it is 2.14 us with tt devices at 1.98 V and -40 C, 1.38 and 2.41 us with ff devices at -40 C and 1.98 or 1.62 V, 3.88 us with ff devices at 1.62 V and 125 C, and 2.81 us with ss devices at 1.98 V and 125 C. These are `signoff sim` runs on the extracted core with the window at 11 to 12 us. At the corners' own supplies and at 1.98 V the output at 6.5 to 7.5 us lies within 0.11 mV of its settled value, and within 0.51 mV with ff devices at 1.62 V and 125 C, so the regulation bench now measures over 6.5 to 7.5 us. The clean-clone CI run of ba44aab, with that window and a 1 ns ceiling, gives 3.70 us at ss_1v62_m40 and 3.64 us there at 1.98 V.

## What remains at 10 uA

At 10 uA, 1.98 V and -40 C the pump still overshoots before the loop takes the rail down, and the output can only return at the rate that the load and the divider discharge it. In the same runs:

| Devices | Peak | Lowest afterwards | Inside -2.50 V +/- 75 mV for good |
| --- | --- | --- | --- |
| tt | -2.632 V | -2.428 V | 2.54 us after enable |
| ss | -2.735 V | -2.365 V | 6.97 us after enable |
| ff | -2.569 V | -2.483 V | 1.15 us after enable |

With ss devices VNEG is still outside that band when READY rises, about 5.3 us after enable. No row of the specification bounds start-up at 10 uA. The datasheet states this beside READY.

## Attempts

Regulation runs at ss_1v62_m40 with the supply at 1.98 V and 100 uA, window 11 to 12 us.

| Change | Start-up |
| --- | --- |
| none | 5.84 us |
| Miller capacitor 0.65 pF alone | no settled value, the amplifier and the current limit formed a limit cycle with VNEG near -2.25 V |
| 1.3 pF, 0.5 uA boost | 5.52 us |
| 0.65 pF, 0.5 uA boost | 5.22 us |
| 0.65 pF, 0.25 uA boost | 4.87 us |
| as above, lighter PB | 3.13 us, but 4.41 us at 1.62 V |
| as above, limit reference 16/0.5 um instead of 32/1 um to lighten NB | the limit tripped in regulation and VNEG fell to -1.99 V |
| lighter PB, 48 uA limit (kept) | 3.64 us, 3.70 us at 1.62 V |
| lighter PB, 64 uA limit | 3.85 us, 3.92 us at 1.62 V |
