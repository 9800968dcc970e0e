# Regulation at tt: VNEG stays near ground

## What we ran

We ran the regulation bench at tt, 1.8 V, 27 C with a 100 uA load on the schematic with estimated wire loads. The signoff run (`signoff sim signoff/ragnegrail.toml regulation --corner tt --at iload=100u --samples 0`) was voided by errors in the bench's control block, so we ran the deck that signoff had generated for it directly in ngspice. In that copy the stress save script was sourced after the bench's own `save` line, and wrdata wrote to a scratch folder. The circuit, models and stimulus were left as generated.

## Result

The pump never pulls VNEG down. EN rises at 0.2 us, BIAS_EN follows and RUN is high by 1 us, yet the pass device's gate stays at VDD and the rail is left at about half a volt.

| Signal | 6 to 7 us |
| --- | --- |
| VNEG, average (vout_v) | +5.3 mV |
| VNEG, lowest over the whole run | -75 mV |
| Pass gate (GATE) | 1.799 to 1.809 V |
| VRAIL, average | 0.515 V |
| TAP, average | +0.81 V |
| idd_ua | 21.8 |

The signoff run at 1.98 V (same bench, same corner) printed vout_v = +0.21 V before it was voided, so the pump is idle there too. post_regulation rejects the run because the cycle average of VNEG is outside the 2 % band at the end of the window, which is the expected failure for an output that never settles.

## Open points

- The amplifier holds GATE high although TAP is 0.8 V above ground, which should drive GATE low. The internal nodes of the amplifier (X, K, PB, NB) were not written out in this run, so we have not yet told a polarity fault from the pass current limit pulling X down or from an input pair outside its common-mode range.
- No limit row of the regulation bench can be judged until this is fixed.
