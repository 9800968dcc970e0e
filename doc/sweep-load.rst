Load sweep
==========

We run the whole regulator, with the extracted pump core, at 10, 25, 50, 75 and 100 uA at each corner of the specification and record every point, failures too. The output must stay within -2.575 to -2.425 V at every load. Ripple, efficiency and start-up are held to their limits at 100 uA, where the specification states them.

This file is written by ``make sweep-load`` (scripts/sweep_load.py). The run started on 2026-12-26 at 06:17 UTC and used these commands.

.. code-block:: sh

   signoff sim signoff/ragnegrail.toml regulation --corner tt --at iload=10u,25u,50u,75u,100u --at vdd=1.8 --samples 0 -j 5
   signoff sim signoff/ragnegrail.toml regulation --corner ss_1v62_m40 --at iload=10u,25u,50u,75u,100u --at vdd=1.62 --samples 0 -j 5
   signoff sim signoff/ragnegrail.toml regulation --corner ff_1v98_125 --at iload=10u,25u,50u,75u,100u --at vdd=1.98 --samples 0 -j 5

.. csv-table:: Regulation bench over load (extracted core)
   :header: "Corner", "Load (uA)", "VNEG (V)", "Ripple (mV)", "Efficiency (%)", "Supply current (uA)", "Start-up (us)", "Skipped share", "Result"

   "tt", "10", "-2.4927", "2.5", "8.64", "158.1", "2.65", "2.41e-07", "holds"
   "tt", "25", "-2.4926", "4.5", "18.01", "189.9", "2.56", "2.25e-07", "holds"
   "tt", "50", "-2.4925", "8.0", "28.21", "243.2", "1.77", "2.23e-07", "holds"
   "tt", "75", "-2.4925", "11.4", "34.79", "296.2", "1.84", "2.23e-07", "holds"
   "tt", "100", "-2.4925", "14.9", "39.38", "349.4", "1.93", "2.21e-07", "holds"
   "ss_1v62_m40", "10", "-2.4898", "3.6", "9.80", "154.7", "3.44", "2.45e-08", "holds"
   "ss_1v62_m40", "25", "-2.4898", "5.8", "20.27", "187.4", "3.48", "2.21e-08", "holds"
   "ss_1v62_m40", "50", "-2.4898", "9.5", "31.54", "241.5", "3.45", "4.55e-08", "holds"
   "ss_1v62_m40", "75", "-2.4899", "13.3", "38.71", "295.6", "3.61", "1.6e-08", "holds"
   "ss_1v62_m40", "100", "-2.4898", "17.2", "43.72", "349.4", "3.70", "1.73e-08", "holds"
   "ff_1v98_125", "10", "-2.5068", "3.4", "6.78", "184.2", "2.97", "0.000164", "holds"
   "ff_1v98_125", "25", "-2.5058", "4.9", "14.49", "215.9", "2.83", "0.000164", "holds"
   "ff_1v98_125", "50", "-2.5052", "8.0", "23.27", "269.4", "2.94", "0.000164", "holds"
   "ff_1v98_125", "75", "-2.5050", "11.4", "29.19", "322.6", "2.87", "0.000164", "holds"
   "ff_1v98_125", "100", "-2.5049", "14.7", "33.44", "375.9", "2.94", "0.000164", "efficiency below 35 %"
