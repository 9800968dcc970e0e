Design review
=============

The plan of ragnegrail was read before any circuit was drawn, with concrete
cases worked through it at the worst corner: headroom, range, stability and
start-up with real loads and parasitics, the control sequence and the CPU
time of the longest run. The table below keeps each fault that could be
shown, its fix and the row or run of this project that covers it. A second
reading of the plan and the specification added cases A1 to A5, which are
kept the same way.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff_1v98_125, EN rising at 0 and 100 uA. The amplifier winds up, the
       pump heads for about -3.8 V and MT3 sees 5.7 V.
     - serious
     - Clocked skip comparator on TAP that clears run for a cycle beyond
       the trip point. The Miller capacitor is preset while disabled and a
       pass current limit holds the gate near its working point at start-up.
     - Rows stress and startup at every corner, and vrating of our own.
   * - R2
     - tt, 10 uA. Only the load and divider undo an overshoot, so the
       output still drifts in the averaging window.
     - serious
     - R1 bounds the overshoot. Every regulation run prints the drift
       between the halves of its window.
     - Row vout_drift of our own (below 5 mV), rows vout and noload_current.
   * - R3
     - tt at 10 and 100 uA. A saturated pass device feeds the rail as a
       current source, and an integrating amplifier leaves 26 to 45 degrees.
     - serious
     - Proportional-integral amplifier, and a stability bench whose averaged
       pump is the two-port i_out = (2a VRAIL + VNEG)/Rout with rail current
       2 i_out + g0 VRAIL, fitted from core transients at the corner.
     - Rows phase_margin_10u and phase_margin_100u, stability bench.
   * - R4
     - ff_1v98_125, 100 uA. The first budget left out top plates, returned
       gate charge, real drivers and the hot divider, 34 to 35.8 %.
     - serious
     - C1 and C2 at 64 pF, MT1 at 40 um, an 80 ohm driver stage and top
       plates below 0.25 pF.
     - Row efficiency, and the supply bench, which records the VDD current
       by item at ff_1v98_125 from one whole-regulator run.
   * - R5
     - ss_1v62_m40, 10 to 100 uA step. A feed-forward zero below crossover
       leaves a slow closed-loop pole, 1.8 to 2.7 us.
     - serious
     - Crossover near 700 kHz, Cff with its lead at crossover, budgets at
       the divider's corner value.
     - Rows settling and overshoots at every corner, loadstep bench.
   * - R6
     - EN low with no load. The divider feeds VNEG from VREF and a load
       present at power-up forward-biases the p-wells.
     - moderate
     - The divider top switches from VREF to VSS while disabled, and the
       bench sink has compliance.
     - Row vneg_before_enable of our own (below 0.3 V).
   * - R7
     - ff_1v98_125, full rail. N2 dips below VNEG, so a bound on VNEG
       alone misses 5.56 V on MT3.
     - moderate
     - The stress figure takes every terminal pair of every device in the
       IP over the whole run.
     - Row stress over all pairs, from a generated pairs script that a test
       keeps in step with the circuit.
   * - R8
     - ff_1v98_125, EN falling. Default 1 ns bridge and d_cosim delays
       make run arrive inside the next phase.
     - moderate
     - Bridge delays of 2 ps and a d_cosim delay of 5 ps, and a latch in the clock
       generator that passes run only while both phases are off.
     - Regulation runs at every corner. The clock generator's phase-width
       row and the control logic bench are not built yet and are listed.
   * - R9
     - CI time. At 3 CPU-minutes a regulation run, CI takes 37 to 47
       minutes.
     - moderate
     - A regulation run below 2 CPU-minutes, faults aimed at short rows.
     - CPU time per bench in the README. Not met, and listed.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - 10 to 100 uA step with a 400 kHz crossover and the PI zero at
       30 kHz. The slow closed-loop pole near the zero takes about 10 us.
     - serious
     - Miller RC moved so the integral corner sits near half of a 700 kHz
       crossover.
     - Rows settling and overshoots, stability bench.
   * - A2
     - Enable. The amplifier winds up and unwinds with only 16 mV at TAP,
       so the pump skips at full rail for over 100 us.
     - serious
     - Miller capacitor preset while disabled and a pass current limit near
       twice the working current.
     - Row skipping_ended of our own at 10 and 100 uA.
   * - A3
     - Mismatch puts the skip threshold on the regulation point and locks
       the pump in full-rail skipping.
     - serious
     - Trip point moved to about -2.62 V, and ripple judged on every
       mismatch sample.
     - Rows ripple_mismatch (8 samples), skip_trip at every corner and
       skip_trip_mismatch (8 samples) of our own.
   * - A4
     - EN falling from -2.5 V drives TAP to -0.81 V, which overstresses
       1.8 V inputs, while the stress row holds every device to 5.5 V.
     - serious
     - 5 V PMOS input pairs on TAP and TRIP, a disable inside every
       regulation run, and a rating figure per device type.
     - Rows stress and vrating of our own.
   * - A5
     - No row checks the regulated output with the extracted core, so a
       layout fault at 10 uA would pass.
     - serious
     - Rows of regulation.vout_v at 10 and 100 uA with the extracted core
       inside the whole regulator, at every corner and with mismatch.
     - Not built yet: the core is not drawn. Listed.
