# Trapezoidal integration on the pump capacitors

## What went wrong

With ngspice's default trapezoidal rule, the pump core showed ringing on the flying capacitor nodes at every plate edge. The switches rectify that ringing, so the output moved further negative than the charge delivered by the devices allows, and the supply current no longer matched the output charge.

## Cause

The trapezoidal rule has no numerical damping. Each plate edge drives a stiff network of 64 pF capacitors through switches of a few hundred ohms, and the rule leaves a point-to-point oscillation that never decays.

## Fix

Every simulation of the project runs with `method=gear`, set once in the `[spice]` options of the configuration so that no bench can forget it.
