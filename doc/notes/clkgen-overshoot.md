# Clock generator nodes beyond the rails

## What goes wrong

The voltage-rating figure of the regulation bench holds every 1.8 V device to 1.98 V on each terminal pair. In the whole-regulator run at tt it read 109 % at 1.8 V and 120 % at 1.98 V, set by the output of the first slow stage in the clock generator's plate delay chain (c5) against ground.

The clock generator alone at tt showed c5 reaching 2.17 V and -0.35 V, and the plate clock 2.07 V and -0.29 V. The stage before c5 is a fast inverter whose edge takes a few tens of picoseconds, and the slow stage's gate couples that edge onto its own lightly loaded output before the stage can answer.

## Attempts

Splitting each long-channel device of the slow stage into a short device at the output and a long one at the rail brought c5 to 2.11 V and -0.19 V only. It also moved the dead time, which the pump's switch sequence leaves little room for at ss, so we kept the original stage.

## Still open

Slowing the edge into the chain, or loading its slow nodes, changes the dead time too. The figure stays on the pending list until the clock generator is reworked with the core's timing at every corner.
