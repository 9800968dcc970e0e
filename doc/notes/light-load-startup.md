# Start-up overshoot and wind-up at 10 uA

## What went wrong

At enable the amplifier's Miller preset and the pass current limit start the pump near full rail. At 100 uA the loop took over cleanly, but at 10 uA VNEG ran on to the skip comparator's threshold near -2.61 V. While the comparator skipped, the pump drew no rail current and the PMOS pass device could not discharge the rail, so each pumped cycle ran at a high rail and tripped the comparator again. Meanwhile the amplifier integrated the error and wound the pass gate up beyond cut-off.

In the whole-regulator run at tt and 10 uA (schematic, `signoff run` of the earlier design) VNEG sat near -2.61 V from 3.0 to 4.25 us, reached -2.426 V at 6.25 us and was still moving at 7 us. Two of the eight tt mismatch samples still skipped in the window, and at ff_1v98_125 the pump skipped through the whole window.

## Cause

Three things added up.

- The rail had no way down. The pump is an actively switched converter and runs backwards once VNEG is beyond what the rail supports (see the note on the rail current at light load), but only if something takes that current out of the rail.
- The integrator was too slow for a large error. With a 0.5 uA tail and 1.3 pF, an error of 100 mV at VNEG moves the pass gate by about 0.1 V/us, and the gate had to travel about 0.2 V from where the current limit held it at start-up to its 10 uA working point.
- The Miller resistor (340 kohm) left the loop at 250 to 400 kHz at 10 uA, so the integrator's slow tail reached into the measuring window.

## Fix

All changes are in the amplifier.

| Part | What it does |
| --- | --- |
| Rail sink | A replica of the pass device is subtracted from a 0.5 uA reference and the difference is mirrored 80 times onto VRAIL. It takes up to about 40 uA from the rail once the pass current falls below about 40 uA, and nothing at either working point, while its replica draws 1/95 of the pass current. |
| Skip boost | While the comparator skips, 1 uA on the Miller node lifts the gate by about 40 mV a cycle. |
| Gate clamp | Four times the sink's difference current is fed back into the Miller node, so the gate stops just above cut-off. |
| Miller resistor | 690 kohm instead of 340 kohm. The stability bench gives crossovers of 375 to 840 kHz at 10 uA and 840 kHz to 1.56 MHz at 100 uA, with margins of 67 to 90 deg. |
| Current limit | The reference went from 25 to 32 uA, because the stronger proportional path slowed the start-up at ss_1v62_m40 and 100 uA to 6.2 us. |

The stability bench's 10 uA operating point (VRAIL 1.276 V, 97 uA through the pass device at tt) is now the state that the transient reaches. The regulation run at tt and 10 uA sits at 1.27 V in its window.

## Attempts

Figures are from single `signoff sim` regulation runs on the schematic, window 6 to 7 us for the first rows and 7 to 8 us for the runs with the new Miller resistor. The kept design's tt and ff_1v98_125 figures come from the clean-clone CI run named in the README, with the window back at 6 to 7 us, the skip trip at -2.63 V and the present clock generator. Its ss_1v62_m40 figure at 1.98 V comes from a `signoff sim` before those changes, in the 7 to 8 us window.

| Attempt | tt, 10 uA | ff_1v98_125, 10 uA | ss_1v62_m40 at 1.98 V, 100 uA |
| --- | --- | --- | --- |
| Miller preset and current limit (earlier design) | -2.431 V, drift 8.3 mV | skipping, no value | -1.61 V |
| Soft start, reference ramped from 0.6 V | -2.530 V, drift 29 mV | not run | not run |
| Rail sink alone | -2.452 V, drift 20.4 mV | skipping, no value | not run |
| Sink and skip boost | -2.491 V, drift 2.9 mV | -2.497 V, drift 7.6 mV | -1.33 V |
| Sink, boost and gate clamp | -2.479 V, drift 8.1 mV | -2.483 V, drift 4.7 mV | -1.52 V |
| As above, with capacitive kicks on the bias nodes at enable | -2.485 V, drift 1.7 mV | -2.489 V, drift 6.5 mV | no value, and start-up at ss and 1.62 V grew to 5.1 us |
| As above without the kicks, with a 45 mV error window that speeds the integrator | no value, the loop limit-cycled | not run | no value |
| Sink, boost, clamp, 690 kohm Miller resistor, 32 uA limit (kept) | -2.493 V, drift 1.3 mV | -2.499 V, drift 1.0 mV | -2.481 V, drift 4.7 mV |

The kicks and the error window were taken out again.

The skip boost, the limit's reference and the Miller capacitor have since changed for the load step and for start-up at 1.98 V (notes on the load-step recovery and on start-up at 1.98 V).
