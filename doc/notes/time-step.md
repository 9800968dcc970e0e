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
