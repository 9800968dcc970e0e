Load sweep
==========

We run the whole regulator, with the extracted pump core, at 10, 25, 50, 75 and 100 uA at each corner of the specification and record every point, failures too. The output must stay within -2.575 to -2.425 V at every load. Ripple, efficiency and start-up are held to their limits at 100 uA, where the specification states them.

This file is written by ``make sweep-load`` (scripts/sweep_load.py). The run started on 2026-12-25 at 17:28 UTC and used these commands.

.. code-block:: sh

   signoff sim signoff/ragnegrail.toml regulation --corner tt --at iload=10u,25u,50u,75u,100u --at vdd=1.8 --samples 0 -j 3
   signoff sim signoff/ragnegrail.toml regulation --corner ss_1v62_m40 --at iload=10u,25u,50u,75u,100u --at vdd=1.62 --samples 0 -j 3
   signoff sim signoff/ragnegrail.toml regulation --corner ff_1v98_125 --at iload=10u,25u,50u,75u,100u --at vdd=1.98 --samples 0 -j 3

.. csv-table:: Regulation bench over load (extracted core)
   :header: "Corner", "Load (uA)", "VNEG (V)", "Ripple (mV)", "Efficiency (%)", "Supply current (uA)", "Start-up (us)", "Skipped share", "Result"

   "tt", "10", "-2.4929", "4.1", "8.68", "157.3", "1.73", "2.61e-07", "holds"
   "tt", "25", "-2.4932", "5.8", "18.06", "189.5", "1.80", "2.63e-07", "holds"
   "tt", "50", "-2.4932", "8.8", "28.25", "242.8", "2.17", "2.6e-07", "holds"
   "tt", "75", "-2.4926", "11.5", "34.77", "296.4", "2.52", "2.66e-07", "holds"
   "tt", "100", "-2.4921", "15.2", "39.33", "349.8", "2.79", "2.52e-07", "holds"
   "ss_1v62_m40", "10", "-2.4916", "5.0", "9.90", "153.2", "2.31", "7.33e-08", "holds"
   "ss_1v62_m40", "25", "-2.4916", "7.1", "20.42", "186.2", "2.42", "4.97e-08", "holds"
   "ss_1v62_m40", "50", "-2.4909", "10.1", "31.64", "240.8", "2.91", "5.09e-08", "holds"
   "ss_1v62_m40", "75", "-2.4897", "13.5", "38.70", "295.7", "3.44", "4.97e-08", "holds"
   "ss_1v62_m40", "100", "-2.4879", "19.4", "43.54", "350.6", "3.94", "5.11e-08", "holds"
   "ff_1v98_125", "10", "-2.4988", "4.7", "6.80", "183.2", "4.14", "0.000164", "holds"
   "ff_1v98_125", "25", "-2.5021", "5.8", "14.48", "215.7", "3.79", "0.000164", "holds"
   "ff_1v98_125", "50", "-2.5042", "9.4", "23.32", "268.7", "3.59", "0.000164", "holds"
   "ff_1v98_125", "75", "-2.5045", "11.7", "29.18", "322.6", "2.61", "0.000164", "holds"
   "ff_1v98_125", "100", "-2.5056", "16.9", "33.54", "374.8", "3.68", "0.000164", "efficiency below 35 %"
