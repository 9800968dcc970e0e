Crossings of the operating ranges
=================================

The configuration's corners pair slow devices with cold, low supply and
low MIM capacitance, and fast devices with hot, high supply and high MIM
capacitance. The specification's ranges also allow the crossings below, so
each block's shortest bench was run there outside CI. ``make crossings``
writes ``build/crossings/crossings.toml``, which adds these corners to
``signoff/ragnegrail.toml``, and runs::

    python3 scripts/crossings.py --bench BENCH --corner CORNER

which calls ``signoff sim build/crossings/crossings.toml BENCH --corner
CORNER --samples 0`` for the core, clkgen, trip and stability benches. Every
bench that holds the core runs its extracted netlist. We ran each bench and
corner once, as a separate call of that command on a copy of the tree. The
core and clock generator figures below come from the design with the fourth
clock generator at commit "Clock generator: plate resistors 200 and 220 um,
chain stages 168 um, xd5 doubled". The trip bench holds no core, and its
figures come from the commit before it, whose divider and comparator are the
same. The stability figures come from the present amplifier (note on start-up
at 1.98 V), with ``python3 scripts/crossings.py --bench stability`` at commit
6a6588c.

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
     - Clock generator function rows
   * - ss_1v62_m40
     - -2.861 V
     - -2.628 V
     - 76.5 / 69.0 deg
     - met, smallest margin 0.92 ns, dead time 3.61 to 3.68 ns
   * - ff_1v62_125
     - -2.920 V
     - -2.634 V
     - 76.4 / 83.6 deg
     - met, smallest margin 0.82 ns, dead time 2.66 to 2.83 ns
   * - ss_1v98_125
     - -3.606 V
     - -2.638 V
     - 74.7 / 73.5 deg
     - met, smallest margin 0.78 ns, dead time 2.87 to 3.01 ns
   * - ff_1v98_125_res_high
     - -3.659 V
     - -2.636 V
     - 76.2 / 77.8 deg
     - met, smallest margin 0.80 ns, dead time 2.91 to 3.01 ns
   * - ss_1v62_m40_res_low
     - -2.892 V
     - -2.625 V
     - 78.7 / 73.3 deg
     - met, smallest margin 0.75 ns, dead time 3.19 to 3.29 ns

Every crossing holds the pump headroom, skip trip and phase margin rows and
the clock generator's function rows. The clock generator's overshoot rows
miss as at the configuration's corners and stay on the pending list.

The first run on the fourth generator, one commit earlier, found two misses
of the clock generator's function rows. At ss_1v62_m40_res_low S2 led the
plates by 0.64 ns, and at ss_1v98_125 the last plate came 0.699 ns before S1
turned on, both against 0.7 ns. Longer plate resistors and chain stages
mended both (note on the clock generator timing on the extracted core). The
ss_1v98_125 crossing is now held in CI by four rows of our own that run the
clock generator bench at ss_1v62_m40 with 1.98 V and 125 C. The resistor and
capacitor models of ss_1v62_m40_res_low can only come from a corner of the
configuration, which every row would then run at, so that case stands on the
pending list as crossings-clkgen. The whole regulator was not run at these
corners.
