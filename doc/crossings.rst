Crossings of the operating ranges
=================================

The configuration's corners pair slow devices with cold, low supply and
low MIM capacitance, and fast devices with hot, high supply and high MIM
capacitance. The specification's ranges also allow the crossings below, so
each block's shortest bench was run there once, outside CI, on the schematic
with estimated wire loads. ``make crossings`` writes
``build/crossings/crossings.toml``, which adds these corners to
``signoff/ragnegrail.toml``, and runs::

    python3 scripts/crossings.py --corner CORNER

which calls ``signoff sim build/crossings/crossings.toml BENCH --corner
CORNER --samples 0`` for the core, clkgen, trip and stability benches. The
figures below come from one such run for each corner, of the design at
commit "Clock generator bench and rows of our own on the first generator".

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and MIM
   * - ss_1v62_m40 (the configuration's own)
     - ss
     - 1.62 V
     - -40 C
     - res high, cap low
   * - ff_1v62_125
     - ff
     - 1.62 V
     - 125 C
     - res low, cap high
   * - ss_1v98_125
     - ss
     - 1.98 V
     - 125 C
     - res high, cap low
   * - ff_1v98_125_res_high
     - ff
     - 1.98 V
     - 125 C
     - res high, cap low
   * - ss_1v62_m40_res_low
     - ss
     - 1.62 V
     - -40 C
     - res low, cap high

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Pump headroom (at most -2.5 V)
     - Skip trip (-2.70 to -2.585 V)
     - Phase margin 10 / 100 uA (at least 55 deg)
     - Clock generator rows
   * - ss_1v62_m40
     - -2.838 V
     - -2.628 V
     - 79.7 / 67.1 deg
     - as at the configuration's corners
   * - ff_1v62_125
     - -2.896 V
     - -2.634 V
     - 85.3 / 91.8 deg
     - runts (0.90 ns plate pulse), plate to S2 0.43 ns, overshoot 347 mV
   * - ss_1v98_125
     - -3.595 V
     - -2.638 V
     - 87.0 / 81.6 deg
     - runts (0.77 ns), plate to S2 -0.01 ns, overshoot 411 mV
   * - ff_1v98_125_res_high
     - -3.647 V
     - -2.636 V
     - 87.8 / 86.8 deg
     - as at ff_1v98_125
   * - ss_1v62_m40_res_low
     - -2.856 V
     - -2.625 V
     - 82.8 / 72.1 deg
     - as at ss_1v62_m40

Every crossing holds the pump headroom, skip trip and phase margin rows.
The crossover frequencies span 348 to 843 kHz at 10 uA and 606 kHz to
1.57 MHz at 100 uA. The clock generator misses the same rows of its bench
as at the configuration's corners (late plate edges, runts after RUN edges
and nodes beyond the rails), and they stay on the pending list. No crossing
showed a block that stopped working. The whole regulator was not run at
these corners.
