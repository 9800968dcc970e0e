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

