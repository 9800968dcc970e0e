# Load-step recovery on the integral corner

## What went wrong

After a 10 to 100 uA step in 100 ns at ff_1v98_125, VNEG took 2.40 us to return within 1 % of its settled value, against 2 us. The load-step bench had passed the row with 1.48 us and one overshoot, because it stopped at 9.5 us and took its final value from the cycle average of 8.5 to 9.5 us. That window lay on the recovery tail, 40 mV short of the settled output, so the 1 % band was centred off it.

The figures below come from `signoff sim` of the load-step bench on the extracted core, run to 15 us with the step at 7 us.

| Figure at ff_1v98_125 | Value |
| --- | --- |
| settled output, last microsecond | -2.5047 V |
| drift of that microsecond | 0.02 mV |
| largest droop of the cycle average | 97 mV |
| shortfall 1.5 to 2, 2 to 2.5, 2.5 to 3 and 3 to 4 us after the step | 49.4, 29.2, 15.9 and 5.8 mV |
| settling time, 1 % of the settled output | 2.40 us, no overshoot |

tt gave 1.94 us and ss_1v62_m40 1.70 us.

## Cause

The amplifier is proportional-integral, with a Miller resistor of about 690 kohm and a Miller capacitor of 1.3 pF. The loop crosses over at 0.9 to 1.7 MHz at 100 uA, well above the integral corner near 180 kHz, so the closed loop keeps a slow real pole next to that corner. A load step needs a new pass gate voltage, and the integrator supplies it with the corner's time constant of about 0.9 us. The droop is largest at ff_1v98_125, so the tail there needs the longest to come within 25 mV.

## Fix

- The load-step bench runs 8 us past the step and takes its final value from the last microsecond. It prints that microsecond's drift, held below 0.5 mV by the row loadstep_drift_after of our own.
- The Miller capacitor is 0.65 pF (17.7 um square). The integral corner moves to about 350 kHz at the same proportional gain, so the tail's time constant halves and the crossover stays where it was.

With the fix (`signoff sim` runs on the extracted core) the step settles in 1.42, 1.11 and 0.95 us at ff_1v98_125, tt and ss_1v62_m40, with droops of 81, 62 and 55 mV and no overshoot. The final windows drift by 16 uV or less. The stability bench gives 75.7 to 79.3 deg at 10 uA and 69.2 to 79.9 deg at 100 uA over the corners, against 55. The same capacitor also doubles the integrator's slew, which the start-up at 1.98 V uses (note on start-up at 1.98 V).

## Attempts

Single `signoff sim` runs on the extracted core at ff_1v98_125, with the bench run to 15 us.

| Miller capacitor | Settling | Drift before the step |
| --- | --- | --- |
| 1.3 pF (25 um square) | 2.40 us | 0.26 mV |
| 0.83 pF (20.4 um square) | 1.74 us | 4.27 mV |
| 0.65 pF (17.7 um square) | 1.42 us | 2.13 mV |

The smaller capacitors let the 10 uA state before the step ring longer after start-up, which the drift before the step shows against its 5 mV row. With the amplifier's bias and skip boost changed for start-up at 1.98 V, the 0.65 pF design gives 1.37 mV there.
