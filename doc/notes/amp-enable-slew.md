# Pump idle after enable

## What went wrong

The first regulation runs at tt, 1.8 V and 100 uA (schematic with estimated wire loads) never pulled VNEG down. The control logic raised BIAS_EN and RUN on time, yet the pass gate stayed near VDD and VRAIL sat near 0.5 V. Over the 7.5 us run VNEG went no lower than -75 mV, and every mismatch sample of the same point did the same.

| Signal, 6 to 7 us | Value |
| --- | --- |
| VNEG, average | +5.3 mV |
| Pass gate | 1.80 V |
| VRAIL | 0.52 V |
| TAP | +0.81 V |
| VDD current | 21.8 uA |

## Cause

While disabled the amplifier held X at VSS and the pass pull-up held the gate at VDD, so the Miller capacitor started with the whole supply across it. At enable only the 0.5 uA first stage could move X, and it charges 5 pF at about 0.1 V/us. The second stage needs X near 0.6 V before it sinks any current, so the gate could not move for about 6 us. A block run of the amplifier alone showed the same slew, and also that its bias took about 1 us to come up, because the 96 um2 second-stage load hung on PB.

The proportional-integral response sets this slew. Its integral corner and proportional gain fix the ratio of first-stage current to Miller capacitance, so a faster pair is no cure on its own.

## Fix

- While disabled, X is preset to VDD through a small PMOS switch. A series switch in the input pair and another under the second stage keep the preset from drawing current. At enable the second stage pulls the gate down at once and the pump starts at full rail, with the skip comparator holding VNEG.
- The pass current limit brings the gate back towards its working point. Its replica now has the pass device's channel length and trips at about 600 uA with the pass device in saturation, about twice the working current.
- The second-stage load shrank from 24/4 to 12/2 at the same W/L, so PB comes up within a few hundred nanoseconds.
