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
     - Regulation runs at every corner, the clock generator bench's
       function rows and the control logic bench (row ctrl_bench).
   * - R9
     - CI time. At 3 CPU-minutes a regulation run, CI takes 37 to 47
       minutes.
     - moderate
     - A regulation run below 2 CPU-minutes, faults aimed at short rows.
       KLU and merged parallel devices in the extracted core brought a
       regulation run to 2.1 CPU-minutes and the whole run within 120.
       The model takes its parameters from .dc, .ac and one transient of
       six clock periods, about 10 CPU-seconds a sample, and its planted
       fault fails the model's own row.
     - CPU time per bench in the README.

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
     - Rows vout and vout_mismatch. Every bench of the models configuration
       now runs the extracted core, and the planted fault of MT1's p-well
       is drawn in the layout.

Cases of the review of the first landing
----------------------------------------

Figures come from the schematic with estimated wire loads. "Earlier" means the
design as it first landed, "now" the whole ``signoff run`` named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - tt, 10 uA. While the comparator skipped, nothing brought the rail
       down and the integrator wound the gate up. VNEG parked near
       -2.61 V, then sagged to -2.426 V, and two mismatch samples still
       skipped in the window.
     - serious
     - The rail current was traced (the pump returns current only below
       its balance rail). A rail sink, a skip boost, a gate clamp and a
       690 kohm Miller resistor were added to the amplifier. The light-load
       notes give the attempts.
     - Rows vout, vout_mismatch, vout_drift and skipping_ended at 10 uA,
       phase_margin_10u at the state that the transient reaches, and the
       load-step rows loadstep_drift_before and loadstep_skipping_before.
       All met now.
   * - B2
     - ss_1v62_m40 at 1.98 V, 100 uA. VNEG averaged -1.61 V in the window.
     - serious
     - The same amplifier changes, and the pass current limit's reference
       raised from 25 to 32 uA. VNEG now averages -2.481 V there.
     - Rows stress and vrating at that point. stress is met, vrating waits
       for the clock generator.
   * - B3
     - tt, node c5 of the plate delay chain at 2.17 V and -0.35 V, vrating
       109 % at tt and 123 % at ff_1v98_125.
     - moderate
     - A new clock generator times both phases from one dead-time chain of
       res_high_po stages, with a run latch per phase, stack nodes tied to
       a rail and node loads only where the supply current allows. Its
       own bench walks RUN across the cycle at a 1.2 V and a full rail.
       The first generator also let runts through and moved plates after
       the other switch had turned on, which the new one does not.
     - The clock generator's rows of our own (met but for its 10 mV
       overshoot rows) and vrating, which is still open and listed.
   * - B4
     - A clean-clone CI run took 95 minutes and 702 CPU-minutes.
     - serious
     - The divider netlisted in merged segments (it carried half of a
       regulation run's cost), a 0.4 ns step ceiling on every deck and
       0.5 ns on the regulation bench, each shown to agree with half of it,
       and a regulation window moved earlier once light load settled.
     - CPU time per bench in the README, from the clean-clone run.
   * - B5
     - The crossings of the ranges had not been run.
     - moderate
     - ``make crossings`` runs each block's shortest bench there.
     - doc/crossings.rst.

Review of the light-load scheme
-------------------------------

A reader who had no part in the change was given the specification, the
changed plan and the figures, and worked 10 uA at every corner, start-up at
10 and 100 uA, the load step from a settled 10 uA state, mismatch at tt, and a
disable and re-enable. That reading was made on the scheme with the 340 kohm
Miller resistor and the 25 uA limit, and 59.5 CPU-minutes of runs. Each case
below names the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - tt, 10 uA, EN low from 4.5 to 4.8 us. After the false skip of C6
       the pump restarted at full rail, the boost drove the gate into the
       clamp, and the sink kept draining the rail after VNEG crossed its
       target. VNEG rose to -2.386 V, 1.37 us out of band.
     - serious
     - With the 690 kohm Miller resistor the same deck stays between
       -2.600 and -2.441 V (0.45 us beyond -2.575 V during the restart)
       and is within 1 % of its final value 4 us after re-enable. At
       100 uA it settles 1.2 us after re-enable.
     - The reviewer's re-enable deck, rerun once. No row.
   * - C2
     - ff_1v98_125, load step. The output was still moving 2.5 us after
       the step.
     - serious
     - 690 kohm Miller resistor. The step now settles in 1.50 us with one
       overshoot in the clean-clone CI run.
     - Rows settling and overshoots.
   * - C3
     - The step came 4 us after enable, before the 10 uA state had
       settled, and the final value was taken from a window that drifted.
     - moderate
     - The step moved to 7 us and the run to 9.5 us. The drift before the
       step is 0.35 to 1.44 mV in the clean-clone CI run.
     - Rows loadstep_drift_before and loadstep_skipping_before of our own.
   * - C4
     - tt, 10 uA nominal and samples 5 and 7. When the start-up overshoot
       stopped short of the trip point none of the additions acted, and
       the slow ring drifted 7.8 to 11.7 mV in the window.
     - moderate
     - 690 kohm Miller resistor. In the clean-clone CI run the worst drift
       in the 6 to 7 us window is 1.8 mV over the corners and samples.
     - Row vout_drift of our own.
   * - C5
     - ss_1v62_m40, 1.62 V, 100 uA. Start-up 4.35 us and drift 8.6 mV.
     - moderate
     - 32 uA current limit. Start-up is 4.30 us and the drift 1.8 mV in the
       clean-clone CI run.
     - Rows startup and vout_drift.
   * - C6
     - Every enable. SKIP is high from the first evaluation after bias_en
       until about 0.95 us, while VNEG is still near 0 V, and that now
       drives the boost. It cost about 0.4 us of start-up.
     - moderate
     - Not fixed. The boost takes SKIP straight from the comparator, so
       masking SKIP in the control logic alone would not reach it. One
       attempt held SKIP low for a fixed 1.4 to 1.5 us after enable inside
       the comparator. Without the false skip the pump crossed the trip
       point at 1.18 us at ss_1v62_m40 with no load and 1.98 V, before the
       hold ended, and VNEG reached -3.12 V. It was not kept (note on the
       skip reported after enable).
     - Listed in signoff/pending.

Cases met when the core was drawn
---------------------------------

Figures come from ``signoff sim`` runs on the extracted core while designing,
named in the notes that each case cites.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - tt, clock generator bench. With its wiring extracted the third
       generator's dead time grew to 6.1 to 7.1 ns and its shortest
       switch-on pulse fell to 18.0 ns. Once the chain was fixed, a RUN
       edge just before a clock edge delayed a plate by 3 ns, because the
       loaded run latch settled late.
     - serious
     - The fourth generator (note on the clock generator timing on the
       extracted core). The dead time is 2.45 to 3.72 ns over the
       corners, and every plate edge clears its switch edges by 0.76 ns
       or more.
     - The clock generator's function rows of our own, all met. The
       overshoot rows and vrating stay open and listed.
   * - D2
     - ff_1v98_125, 100 uA. Efficiency 32.0 % against 35 % and 393 uA of
       supply current, from the drawn wiring of the clock generator, the
       S lines and the interleaved capacitor columns.
     - serious
     - Three recorded attempts (note on efficiency on the extracted core).
       The best gives 33.6 % and 373.6 uA.
     - Rows efficiency and supply_split, listed with their figures.
   * - D3
     - ss_1v62_m40 devices at 1.98 V, a point that only the stress and
       vrating rows hold. The last plate edge comes 0.42 ns before S1 turns
       on, and at 100 uA the regulator starts in 5.47 us with 55 mV of
       ripple in the window.
     - moderate
     - The clock generator is not changed, and its rows run at each
       corner's own supply. Start-up there is case E2.
     - Row startup_1v98 for start-up. The edge order is recorded in the
       note on the clock generator timing on the extracted core.
   * - D4
     - ss_1v62_m40, stability bench. The rail capacitance comes from an .ac
       at the operating point with RUN low, where the clock generator's
       latches and the plates may settle either way. Merging the extracted
       core's parallel devices changed it from 30.8 to 78.8 pF, and the
       phase margins from 84.8 and 74.1 to 78.3 and 66.1 degrees. With KLU
       it read 93.1 pF instead of 34.6 pF at tt.
     - moderate
     - Fixed. The rail capacitance now comes from a deck of its own in which
       sources hold both plates low and every switch off, and the bench
       stops if a plate is not low. A plate held high with its switches on
       counts C1 or C2 as a rail capacitor, while in operation the flying
       capacitor takes its charge once a period, which the fitted two-port
       already holds as conductance. In the clean-clone run of ed3cbe7 the
       rail reads 34.6, 30.8 and 38.5 pF at tt, ss_1v62_m40 and
       ff_1v98_125, and the margins at ss_1v62_m40 are 84.8 and 74.1
       degrees. The run of ed515e0, with the 78.8 pF of a plate left high,
       gave 78.3 and 66.1 degrees there, which also meet the rows.
     - Rows phase_margin_10u and phase_margin_100u.

Cases met in later runs
-----------------------

Figures come from ``signoff sim`` runs on the extracted core, named in the
notes that each case cites.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ff_1v98_125 load step. Its final window lay on the recovery tail.
       Settled, it took 2.40 us.
     - serious
     - The bench runs 8 us past the step. A 0.65 pF Miller capacitor gives
       1.42 us.
     - Rows settling, overshoots and loadstep_drift_after.
   * - E2
     - ss devices, 1.98 V, 100 uA. Late PMOS bias and a strong skip boost.
       Start-up 5.84 us.
     - serious
     - Short PMOS bias mirrors, a 0.25 uA boost and a 48 uA limit give
       3.64 us.
     - Row startup_1v98.
   * - E3
     - Start-up. First switch edges forward-bias p-well junctions by up
       to 1.27 V.
     - moderate
     - Not fixed. Needs a soft start, drivers that swing from a low rail
       and boost nodes charged at enable. Five attempts recorded.
     - Rows pwell_forward, pwell_forward_1v98 and pwell_forward_powerup.
