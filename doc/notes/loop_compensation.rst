Loop compensation against load-step settling
============================================

The amplifier is proportional-integral. Its Miller resistor (res_xhigh_po,
0.35 um wide, 30 um long, about 171 kohm) and Miller capacitor (MIM, 50 by
50 um, about 5 pF) put the integral corner near 186 kHz. At 100 uA the loop
crosses over at 251 kHz with 91.7 degrees of margin (stability bench, tt,
schematic, averaged pump). The margin is ample, but the zero sits close to
crossover, so the closed loop keeps a slow pole near the zero, and a load step
excites it fully. The recovery then follows the zero's time constant of about
0.86 us, not the crossover.

How we checked
--------------

The transistor load step could not be measured at tt (see the note on the
load step without a running loop). We therefore stepped the load from 10 to
100 uA in 100 ns on the averaged loop instead, that is, the stability bench's
100 uA circuit with the break closed: transistor amplifier, pass device and
divider, the pump as its fitted 100 uA two-port, and 200 pF. The same circuit
gave the .ac figures. Settling uses the project's cycle-averaged 1 % measure
on an 8 us run with the step at 1 us. The amplifier was patched in a copy
outside the repository. Because the two-port is linearised at 100 uA, these
figures come from a model and leave out the cut-off pass device at 10 uA.

=================  ==============  ==========  ============  ============  ========
Miller resistor    Miller cap      PM 100 uA   Crossover     Settling      Droop
=================  ==============  ==========  ============  ============  ========
l = 30 (171 k)     50 x 50 (5 p)   91.7 deg    251 kHz       4.15 us       0.21 V
l = 60 (343 k)     35 x 35 (2.5 p) 95.1 deg    635 kHz       2.93 us       0.12 V
l = 60 (343 k)     25 x 25 (1.3 p) 83.3 deg    693 kHz       1.75 us       0.11 V
l = 90 (514 k)     25 x 25 (1.3 p) 84.3 deg    1118 kHz      1.93 us       0.09 V
l = 90 (514 k)     20 x 20 (0.8 p) 78.5 deg    1148 kHz      1.36 us       0.08 V
=================  ==============  ==========  ============  ============  ========

No run overshot the 1 % band.

Change
------

The amplifier now carries the first of these.


- Double the Miller resistor to l = 60 um (about 343 kohm) and shrink the
  Miller capacitor to 25 by 25 um (about 1.3 pF). Crossover at 100 uA moves
  to 693 kHz with 83 degrees, the integral corner to about 365 kHz, and the
  averaged load step settles in 1.75 us.
- Keeping the corner at a quarter of crossover (35 by 35 um) is not enough.
  The slow pole then still holds the recovery to 2.9 us.
- The smaller capacitor also cuts by four the charge that the first stage
  must move at enable, which bears on the start-up failure.

The margin at 10 uA, the corners and the transistor load step remain to be
run with the change, and the slow and fast corners will move the divider and
the pair's gm.

While the pump returns current into the rail at 10 uA (see the note on the
pump two-port at light load), the pass device is cut off and the amplifier
winds its output up toward VDD. A step from that state starts with the
Miller capacitor far from its working charge, so the recovery is set by the
first stage's 0.5 uA tail current and not by the loop. That case needs the
pump fix or a clamp on the amplifier output before any compensation can meet
the settling row.

The Miller resistor and capacitor have since moved to about 690 kohm and
0.65 pF (notes on the light-load start-up and on the load-step recovery).
