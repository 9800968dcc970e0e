# Amplifier current-limit sense device above its rating

## What we ran

This comes from the same run as the note on VNEG staying near ground: the signoff-generated regulation deck at tt, 1.8 V, 27 C, 100 uA, schematic with estimated wire loads, run directly in ngspice with the stress save script sourced after the bench's own `save` line.

## Result

The generated stress pairs script printed these figures over the whole 7.5 us run, start-up included.

| Figure | Value | Set by |
| --- | --- | --- |
| vstress_v | 2.523 V | xdut.xcore.xst2.xwell anode-cathode (VDD, N2) |
| vrating_pct | 117.1 % | xdut.xamp.xsense d-g (GATE, K), rated 1.98 V |

The sense device is a 1.8 V pfet_01v8 whose gate is the pass gate and whose drain is K. Its drain-to-gate voltage reached 2.32 V. GATE stayed between 1.71 and 1.88 V over the run, so K must have dipped 0.45 to 0.6 V below ground.

## Open points

- K was not written out in this run, so we do not yet know when the dip occurs. GATE peaked at 1.88 V at 7.16 us, after EN fell, which makes the disable edge one candidate.
- The pump was idle in this run. A regulating pump drives GATE lower, and VNEG and N2 further negative, so these figures are not the worst case and must be taken again once the pump regulates.

## Since then

The amplifier now presets its Miller capacitor and its current limit has a new replica and reference (see the note on the pump idle after enable). In the later regulation runs at tt the rating figure is set by the clock generator instead (see the note on clock generator nodes beyond the rails), so this device is no longer the worst pair. Its own value was not read out.
