Pump two-port at light load
===========================

The stability bench replaces the pump by its cycle-averaged two-port, as the
design review's loop-model finding asks: the output current
i_out = (2 a VRAIL + VNEG) / Rout and a rail current of 2 i_out + g0 VRAIL.
It takes a, Rout and g0 from a transient of ragnegrail_core with both ports
fed from stepped sources, then closes the loop in .ac around the transistor
amplifier, pass device and divider.

Normal operation at 100 uA
--------------------------

We ran ``signoff sim signoff/ragnegrail.toml stability --corner tt`` on the
schematic. Above a rail of about 1.4 V the pump behaves as the review
expects. One-period averages repeat within a few microamperes, the output
conductance gives Rout of about 1.85 kohm, and the slope against the rail
gives a of about 0.87.

The 100 uA point itself falls between the 1.3 V and 1.4 V levels, across a
knee where the slope against the rail rises by half. The fit there gives
a = 1.02, Rout = 1.43 kohm and g0 = -978 uS, and the loop crosses over at
251 kHz with 91.7 degrees of margin. The loop phase stays within 4 degrees
of -90 from 1 kHz to 1 MHz. The low rail pole that the review expected does
not appear, because the steep pump characteristic loads the rail with about
1.9 mS (4 a / Rout + g0) instead of a small g0.

The figures below are the eight-period averages of that run (schematic,
tt, 1.8 V, 27 C). Each rail level has two windows, with the output source at
-2.5 V and at -2.4 V, fed through 100 ohm.

=========  =========  ===============  ==============
VRAIL (V)  VNEG (V)   rail current     output current
=========  =========  ===============  ==============
1.006      -2.495     -298.7 uA        -48.9 uA
1.005      -2.402     -234.7 uA        15.4 uA
1.104      -2.500     -186.1 uA        -4.1 uA
1.102      -2.402     -118.2 uA        14.5 uA
1.201      -2.500     -43.9 uA         -0.2 uA
1.199      -2.399     36.9 uA          -6.9 uA
1.298      -2.507     120.4 uA         68.2 uA
1.296      -2.414     190.9 uA         144.2 uA
1.394      -2.521     290.4 uA         209.7 uA
1.393      -2.426     363.6 uA         260.8 uA
1.491      -2.530     477.0 uA         295.4 uA
1.489      -2.435     551.3 uA         347.1 uA
1.587      -2.538     670.4 uA         383.1 uA
1.585      -2.443     746.0 uA         433.9 uA
=========  =========  ===============  ==============

Failure at 10 uA
----------------

Below about 150 uA of output current the charge that the pump moves in one
period wanders by 40 to 50 uA (as a one-period average) from period to
period, and the eight-period averages no longer rise steadily with the rail.
Three staircases with different level lengths and orders gave 22 uA, 0 uA
and about -12 uA at a rail of 1.2 V and an output of -2.5 V.

More important, the rail current turns negative below a rail of about
1.23 V. The pump delivers the 13 uA that 10 uA of load and the divider need
at a rail of about 1.22 V, where it returns current into VRAIL. Interpolating
between the 1.2 V and 1.3 V levels gives about 10 uA returned, and the plane
fit over the four levels from 1.0 to 1.3 V gives about 70 uA. The PMOS pass
device cannot sink either, so at 10 uA it is cut off and the linear loop is
open. The
rail then floats where the pump's own rail current is zero, the pump delivers
more than the load takes, and only the skip comparator holds VNEG. The bench
checks the fitted rail current at the operating point before it builds the
.ac loop (without that check the loop lands at VNEG = -6.4 V), prints no
pm_10u_deg and exits non-zero. The phase_margin_10u row is therefore not
measured at tt.

The source of the returned rail current has not been traced. Candidates are
charge that the VDD-side gate drive (MP, CB) couples through C1 and C2 into
the bottom plates while the driver's PMOS holds them on VRAIL, and the
returned MT gate charge that the pump removes again. A core run that
separates the driver's rail current into its PMOS and NMOS parts per phase
would settle it.

What the bench does about it
----------------------------

- Both ports are fed through resistors (20 ohm on the rail, 100 ohm and
  200 pF on the output). An ideal source straight on a pump node made gear
  chatter by about 250 uA between time points, which spoiled the cycle
  averages.
- The two-port is fitted locally, as a plane through the four windows of the
  two rail levels that enclose the target current. Where that pair shows no
  rising current, one level on each side is added, once.
- The rail current takes its own fitted slope against VNEG. It is about
  0.8 mS, not the 2 / Rout (1.0 to 1.4 mS) that the two-port form implies.
- The loop's operating point must land within 0.1 V of -2.5 V, otherwise the
  bench fails.
