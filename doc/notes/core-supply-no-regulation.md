# Regulator still off at the end of the supply run

## Design

The supply bench runs the whole regulator at 100 uA with the regulation bench's inputs, enable at 0.2 us, and averages over 6 to 7 us. By then the loop should have settled. At enable the amplifier is expected to wind up, pull the pass gate low and run the pump at full rail until the skip comparator clamps VNEG near -2.55 V.

## Failure

In both supply runs the pump never started. The figures come from the schematic with estimated wire loads.

| Figure, 6 to 7 us | tt | ff_1v98_125 |
|---|---|---|
| vout_v (V) | 0.007 | 0.097 |
| VRAIL (V) | 0.517 | 0.339 |
| pass gate (V) | 1.805 | 1.919 |
| rail current (uA) | 0.001 | 7.2 |

The pass gate stays at VDD, so VRAIL sits below the drivers' switching threshold and the plates barely move. The control logic is not the cause. bias_en was high at 450 ns and run at 600 ns, which is the sequence that the logic should give.

A shorter run at tt (the supply bench cut to 2 us, with probes in the amplifier) shows where the time goes. The amplifier's PMOS bias takes until about 1.5 us to settle, with PB falling from 1.8 V at 450 ns to 0.71 V at 1.5 us. The first stage's output X then rises by about 0.2 V/us and is at 0.14 V at 2 us, still below the second stage's threshold, while TAP sits at +0.8 V. That rate is what a tail of about 1 uA gives into the 5 pF Miller capacitor. Once the second stage turns on, the pass gate must fall by several hundred millivolts at the same Miller-limited rate before the pass device conducts. We read this as a slew-limited start that takes well over 5 us. We did not probe the amplifier beyond 2 us.

## Fix

The amplifier is not part of the supply work, so the fix is proposed and not applied. The start must not wait on the Miller slew. Two ways fit the architecture:

- Pull the pass gate low at enable with a switch released by the comparator's first trip (or by the amplifier's own output crossing), so that the pump starts at full rail as planned and the linear loop takes over from the clamp.
- Preset the Miller node at enable to the level it holds in regulation, so the integrator starts near its operating point.

Either must be checked against the startup row at every corner and against the stress row at 1.98 V, since a full-rail start leans on the skip comparator to bound the overshoot.

## Since then

The amplifier's Miller preset and the resized pass current limit made the regulator start (see the note on the pump idle after enable). The supply bench runs under a row of its own at ff_1v98_125 in every signoff run.
