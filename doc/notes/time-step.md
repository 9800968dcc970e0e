# Output of the pump depends on the transient step

## What went wrong

The core bench (pump core with the pass device fully on, 100 uA, typical corner) gave different answers for different maximum steps.

| tran step | core.vout_full_v | idd_full_ua | CPU time |
|---|---|---|---|
| 0.1 ns | -3.226 V | 401.5 uA | 2 min 18 s |
| 1 ns | -3.286 V | 359 uA | 3 min 16 s |

The coarser step was both slower and 60 mV and 42 uA away from the finer one.

## Cause

With a 1 ns ceiling the time step still has to collapse at each clock edge, and the rejected steps cost more than they save. Between edges the larger steps smear the short conduction pulses of the transfer switches, which loses charge that the pump really moves.

## Fix

Every transient deck of the project uses a 0.1 ns step ceiling. A deck that needs to be faster gets a shorter run, never a coarser step.

## Ceiling of 0.4 ns

Most of a regulation run's cost came from the divider and from the 0.1 ns ceiling, not from the pump. A 2.5 us start-up run at tt cost 79 CPU-seconds as it stood, 42 with the divider's poly resistors replaced by plain resistors for the comparison only, and 52 with a 0.5 ns ceiling. The divider is now netlisted as nine merged segments (see its netlist) and every transient deck uses a 0.4 ns ceiling.

The 0.4 ns ceiling was checked against half of it on the whole regulator at tt and 100 uA, with `signoff sim` of the regulation bench on the schematic as it now stands, in two copies of the project that differed only in the deck's step:

| Ceiling | vout_v | ripple_mv | efficiency_pct | vrating_pct | CPU |
| --- | --- | --- | --- | --- | --- |
| 0.4 ns | -2.4923 V | 14.707 mV | 43.508 % | 108.74 % | 132 s |
| 0.2 ns | -2.4923 V | 14.708 mV | 43.505 % | 109.09 % | 155 s |

Both ran beside other simulations, so the CPU figures are only a comparison. On the core bench at tt, 0.4 and 0.1 ns gave -3.3024 and -3.3023 V at full rail.

## Regulation bench at 0.5 ns

The regulation bench then moved to a 0.5 ns ceiling and a run that ends 0.3 us after the disable, which brought a run at tt alone from 152 to 136 CPU-seconds (including signoff's own work). It was checked against half that ceiling at tt and 100 uA, with two `signoff sim` runs of the present design side by side on an otherwise idle machine:

| Ceiling | vout_v | ripple_mv | efficiency_pct | vrating_pct | CPU |
| --- | --- | --- | --- | --- | --- |
| 0.5 ns | -2.4914 V | 16.09 mV | 43.504 % | 99.6 % | 136 s |
| 0.25 ns | -2.4917 V | 15.75 mV | 43.517 % | 101.7 % | 152 s |

The averaged figures agree within 0.3 mV and 0.02 points, and the ripple within 0.4 mV. The rating figure, a peak over every terminal pair, moves by two points between the two ceilings, so a margin of a few percent on it is not resolved by the bench.


## Solver and charge tolerance of the regulation decks

With the extracted core a regulation run at tt cost 2.73 CPU-minutes, over its budget of 2.5. ngspice's own accounting (`rusage all` after the transient) showed where the time went, on the run at tt and 100 uA:

| Item | Figure |
| --- | --- |
| Accepted time points | 35,337 |
| Rejected time points | 11,328 |
| Iterations | 175,259 |
| Device load time | 118 s of 171 s |
| Factor and solve time | 34 s |

The devices' load dominates, and a quarter of the points are rejected. Most steps are set by the small logic nodes of the clock generator and the comparator, whose charges are judged against ngspice's absolute charge tolerance of 10 fC. We ran copies of that run's deck side by side, changing one option at a time.

| Batch | Options | CPU | Accepted | Rejected | vout_v | ripple_mv | efficiency_pct | vrating_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | as before | 212 s | 35,337 | 11,328 | -2.49213 V | 15.157 mV | 39.326 % | 106.79 % |
| 1 | device bypass | 172 s | 35,151 | 11,190 | -2.48907 V | 16.102 mV | 39.239 % | 103.06 % |
| 1 | KLU | 166 s | 35,314 | 11,280 | -2.49213 V | 15.159 mV | 39.326 % | 106.81 % |
| 2 | KLU | 151 s | 35,314 | 11,280 | -2.49213 V | 15.159 mV | 39.326 % | 106.81 % |
| 2 | KLU, chgtol 25 fC | 127 s | 28,590 | 8,450 | -2.49214 V | 15.146 mV | 39.307 % | 108.01 % |
| 2 | KLU, chgtol 50 fC | 110 s | 25,732 | 6,166 | -2.49209 V | 15.157 mV | 39.151 % | 106.83 % |
| 2 | KLU, chgtol 100 fC | 97 s | 22,514 | 4,680 | -2.49214 V | 15.170 mV | 39.177 % | 113.38 % |

Each batch was seven runs side by side on the eight cores, so the CPU figures compare only within a batch. Raising abstol to 0.1 nA or vntol to 10 uV saved little. Device bypass moved the output by 3 mV and was dropped. At 100 fC the rating figure, a peak, moved by six points.

A looser charge tolerance does not hold up, although the regulation run at tt and 100 uA agreed with a run at half of both controls (25 fC and a 0.25 ns ceiling) within 0.1 mV, 0.03 mV and 0.13 points on output, ripple and efficiency:

- At tt, 1.98 V and 10 uA, a run at 50 fC let VNEG wander from -2.55 V up to -2.26 V between 3 and 6 us, where the default tolerance holds it at -2.492 V with 2.9 mV of ripple. The light-load loop integrates the error that each step may leave on its high-impedance nodes, and ngspice allows trtol times the tolerance there.
- A clean-clone CI run with 50 fC on the regulation and load-step decks (commit 8701bcf) took 99.7 CPU-minutes, but the rows settling, overshoots, skipping_ended, loadstep_drift_before and loadstep_skipping_before, met before, failed at ff_1v98_125. The efficiency there read 32.76 % against 33.55 %.
- The supply bench with it read the comparator at 5.63 uA instead of 4.50 uA at ff_1v98_125.

So every deck keeps ngspice's default charge tolerance. The regulation and load-step decks select KLU, which gave the same figures as before within 0.01 mV and 0.002 points. The other decks keep the default solver. With KLU, the stability bench's operating point at rest, whose floating pump nodes only gmin holds, gave a rail capacitance of 93.1 pF instead of 34.6 pF at tt and phase margins of 84.2 and 71.4 degrees instead of 89.8 and 79.2, and the core bench read its full-rail output 4 mV higher.

## Parallel devices merged in the extracted core

Magic writes each finger and each capacitor unit as a device of its own, so the extracted core held 194 transistors and 131 MIM units where the schematic has far fewer instances. layout/ragnegrail_core_extracted.py now merges identical devices on the same nets into one instance with m and the kit's mult, and leaves out the shorted dummy units. The core then holds 141 transistors and 6 capacitor instances. Two `signoff sim` runs of the regulation bench at tt and 100 uA (both supplies, KLU, four runs side by side) compare the two netlists:

| Extracted core | CPU per run | vout_v | ripple_mv | efficiency_pct | vrating_pct |
| --- | --- | --- | --- | --- | --- |
| one device a finger | 165 s | -2.492132 V | 15.159 mV | 39.3262 % | 106.809 % |
| parallel devices merged | 132 s | -2.492132 V | 15.155 mV | 39.3249 % | 106.809 % |

Each merged group keeps the kit's mismatch spread of the whole group through mult, but a mismatch sample now draws one threshold offset for the group where it drew one a finger, so single samples differ from earlier runs.

## Ceiling of 1 ns on the regulation, load-step and agreement decks

With the later regulation window and the longer load-step run a clean-clone CI run took 139.5 CPU-minutes, over the budget of 120. The regulation, load-step and agreement decks now run with a 1 ns ceiling, as the power-up deck already did. Two `signoff sim` runs of the regulation bench side by side per point, identical but for the ceiling, on the extracted core with the window at 7 to 8 us:

| Point | Ceiling | vout_v | ripple_mv | efficiency_pct | vrating_pct | startup_us | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 100 uA | 0.5 ns | -2.4925 V | 14.822 mV | 39.362 % | 106.81 % | 1.921 us | 155 s |
| tt, 100 uA | 1 ns | -2.4925 V | 14.829 mV | 39.377 % | 107.12 % | 1.926 us | 136 s |
| ss_1v62_m40 at 1.98 V, 100 uA | 0.5 ns | -2.4871 V | 15.358 mV | 36.043 % | 117.98 % | 3.636 us | 154 s |
| ss_1v62_m40 at 1.98 V, 100 uA | 1 ns | -2.4871 V | 15.383 mV | 36.058 % | 117.89 % | 3.636 us | 145 s |

The load step at 1 ns, run to 13.5 us, settled in 1.4202, 1.1094 and 0.9522 us at ff_1v98_125, tt and ss_1v62_m40, against 1.4207, 1.1095 and 0.9523 us at 0.4 ns in the CI run, and took about 3.6 CPU-minutes a run instead of 4.9. The rating figure moves by 0.3 points, as between the finer ceilings above.
