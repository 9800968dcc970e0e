# Start-up overshoot at 10 uA

## What goes wrong

At enable the amplifier's preset and the pass current limit start the pump near full rail. At 100 uA the loop takes over cleanly, but at 10 uA VNEG runs on to the skip comparator's threshold near -2.62 V. Only the load and the divider, about 13.5 uA into 200 pF, bring it back, at about 70 mV/us. Meanwhile the amplifier integrates the error and turns the pass device off, so VNEG then rises past -2.5 V before the pump resumes.

In the whole-regulator run at tt and 10 uA (schematic, `signoff run`), VNEG sat at -2.61 V from 3 to 4 us, reached -2.43 V at 6 us and was back at -2.45 V at 7 us. The window average met the vout row at -2.431 V, but the drift between the window's halves was 8.3 mV against 5 mV, and two of the eight mismatch samples were still skipping in the window.

## Attempts

| Attempt | tt, 10 uA, 6 to 7 us | tt, 100 uA |
| --- | --- | --- |
| Miller preset and pass current limit (kept) | -2.431 V, drift 8.3 mV | -2.490 V, start-up 3.66 us |
| Soft start, reference ramped from 0.6 V at 0.25 V/us | -2.530 V, drift 29 mV | -2.497 V, start-up 5.13 us |

The soft start stalled VNEG near -1.9 V for about 1.5 us while the ramp and the current limit fought, then overshot to -2.56 V. We took it out.

## Still open

A cure needs the integrator held near its working charge while the comparator holds VNEG, or an upper clamp on the pass gate just above its cut-off, so that after an overshoot the amplifier waits at the edge of conduction. The rows that this touches stay on the pending list.
