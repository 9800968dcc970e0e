# Time step control with the control logic in the run

## What went wrong

A regulation run took more than 12 CPU-minutes for 7.5 us, about three times the pump core alone over the same time.

## Cause

Any XSPICE device in a circuit makes ngspice lower trtol from 7 to 1 for the whole circuit, and it prints "Reducing trtol to 1 for xspice 'A' devices". An `.option trtol` line does not override it. A small RC deck with and without one bridge needed 338 and 158 time points for the same run.

## Fix

The configuration sets the ngspice variable xtrtol to 7 for every run, which is the documented way to keep the analog default. The control logic's events are breakpoints in any case. A 2 us regulation run then took 104 s. The regulation run still needs about 6 CPU-minutes, against the 2 minutes that the plan allows, and that gap is listed as open.
