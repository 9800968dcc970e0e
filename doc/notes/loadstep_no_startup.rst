Load step without a running loop
================================

The load-step bench enables the whole regulator early, lets it settle at
10 uA and steps the sink to 100 uA in 100 ns at 3 us. The post script takes
the step from the sink current and measures settling and overshoots on the
cycle-averaged output over the last 3 us.

What we ran
-----------

``signoff sim signoff/ragnegrail.toml loadstep --corner tt`` on the
schematic, with the deck as committed (step at 3 us, run to 6 us). The run
took 7.2 CPU-minutes on a shared host.

============  ===============  ================
Figure        Before the step  After the step
============  ===============  ================
pass gate     1.811 V          1.810 V
VRAIL         0.468 V          0.421 V
VNEG          +0.084 V         +0.113 V
skip          0                not measured
============  ===============  ================

The gate and rail figures are averages over 2.5 to 3 us and 5 to 6 us. The
pump never pulled VNEG below the sink's compliance knee, so the sink never
drew its current, the post script found no load step and the settling and
overshoots rows were not measured.

Failure
-------

The control logic starts as intended (bias_en at 165 ns, run at 370 ns in a
0.5 us run of the same deck that saved the logic nodes). The amplifier does
not pull the pass gate down in time. A copy of the deck with the step at
8 us, run to 11 us and saving the amplifier's nodes (12.1 CPU-minutes) shows
why:

- While disabled, the amplifier pulls X to VSS and the pass cell pulls the
  gate to VDD, so the Miller capacitor holds about 1.8 V. In operation it
  holds about 0.35 V (gate near 0.94 V at 100 uA in the stability bench).
- At enable, the PMOS bias node PB takes about 1 us to fall from VDD to its
  operating 0.69 V.
- The first stage then recharges the 5 pF Miller capacitor with its 0.5 uA
  tail current. X rises at about 0.085 V/us and reaches the second stage's
  threshold only near 6 us, and the gate then falls at about 0.08 V/us.
- At 7.5 to 8 us the gate was still at 1.77 V and VRAIL at 0.52 V, and at 10
  to 11 us at 1.57 V and 0.53 V. VNEG rose to +0.09 V and the sink never
  drew its current.

Moving about 7 pC at 0.5 uA takes some 15 us, so the regulator needs that
long to start at tt from any enable. The skip comparator cannot help,
because the pump never gets a rail. The amplifier must start with its Miller
capacitor near its working charge (for example by clamping X and the gate to
suitable levels while disabled rather than to VSS and VDD), or with a faster
first stage during start-up. The smaller Miller capacitor proposed in the
note on loop compensation cuts the charge by four but does not remove the
delay.

Deck notes
----------

- The logic in d_cosim sees only input events, so a reset released before
  the first rising clock edge never clears its registers and bias_en never
  rises. The deck holds reset until 30 ns and raises EN at 35 ns.
- A precharge of VNEG by .ic with the pump nodes at rest made the first
  40 ns cost ten times the CPU (6208 against 588 time points), so the deck
  starts from rest.
- SIGNOFF_DIR is not in the deck's environment under ``signoff sim``, so the
  deck writes loadstep.dat into its own run folder, where the post script
  reads it.

Fix
---

The amplifier now presets its Miller capacitor while disabled and ramps its
reference at enable (see the note on the pump idle after enable). With the
preset and the new Miller RC the load step ran at tt and ss_1v62_m40 and
settled in 1.73 us and 1.43 us with one overshoot each, in the first whole
signoff run before the soft start.
