ragnegrail datasheet
====================

ragnegrail is a regulated -2.50 V rail for the SKY130 microcontroller. It delivers 10 to 100 uA into a 200 pF load from a 1.62 to 1.98 V supply over -40 to 125 C. A two-stage Dickson negative pump on cap_mim_m3_1, with its three nfet_g5v0d10v5 transfer switches in isolated p-wells, runs from a rail that a PMOS pass device sets. A PMOS-input Miller amplifier holds the tap of a res_xhigh_po divider from the 1.2 V reference at ground, and a clocked comparator skips pump cycles below -2.63 V.

This file is written by ``make datasheet`` (scripts/datasheet.py) from the ``signoff run`` of both configurations at commit dc8c927, the load sweep (doc/sweep-load.rst) and the model bench of that run. Figures marked extracted come from the drawn pump core as extracted, inside a regulator whose other blocks are schematics with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Notes
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - all blocks, deep n-well
   * - VSS
     - supply
     - 0 V
     - substrate
   * - VREF
     - input
     - 1.2 V
     - at most 10 uA drawn, none while disabled
   * - CLK
     - input
     - 0 to VDD, 20 MHz
     - pump clock
   * - EN
     - input
     - 0 to VDD
     - asynchronous enable. Raise EN once VDD and VREF are up, since start-up is specified from that edge. With EN tied to VDD through a 0.1 us supply ramp, VNEG came within 2 % of its final value 4.37 us after the ramp at ss_1v62_m40 and 100 uA (power-up bench of the sign-off run), which no row covers
   * - RST_N
     - input
     - 0 to VDD
     - asynchronous reset of the control logic
   * - VNEG
     - output
     - -2.50 V
     - 10 to 100 uA into 200 pF, bleeds to 0 V while disabled
   * - READY
     - output
     - 0 to VDD
     - high once 100 clock cycles of run have elapsed. READY is a timer and does not show that VNEG is in its band. At 10 uA, 1.98 V and -40 C with ss devices VNEG was still outside -2.50 V +/- 75 mV after READY rose, down to -2.37 V until 7.0 us after EN (regulation bench at that point with a late window, run outside CI, extracted core)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Reference VREF
     -  
     - 1.20
     -  
     - V
   * - Clock CLK
     -  
     - 20
     -  
     - MHz
   * - Load current
     - 10
     -  
     - 100
     - uA
   * - Load capacitance
     -  
     - 200
     -  
     - pF

Characteristics
---------------

Every row of the sign-off, with its limit and its worst figure over the corners (tt at 1.8 V and 27 C, ss_1v62_m40, ff_1v98_125) and the mismatch samples where the row asks for them. Rows marked missed are listed in signoff/pending with their reasons.

.. list-table::
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - vout_tt
     - Cycle-averaged output at 100 uA, typical corner
     - at least -2.575, at most -2.425 V
     - -2.4925 V
     - tt iload=100u
     - extracted core, other blocks schematic
     - met
   * - vout
     - Cycle-averaged output, 10 and 100 uA, untrimmed
     - at least -2.575, at most -2.425 V
     - -2.4898 V
     - ss_1v62_m40 iload=10u
     - extracted core, other blocks schematic
     - met
   * - vout_mismatch
     - Cycle-averaged output, 10 and 100 uA, every mismatch sample
     - at least -2.575, at most -2.425 V
     - -2.4854 V
     - tt iload=100u sample 6
     - extracted core, other blocks schematic
     - met
   * - ripple
     - Output ripple at 100 uA, peak to peak
     - at most 40 mV
     - 17.217 mV
     - ss_1v62_m40 iload=100u
     - extracted core, other blocks schematic
     - met
   * - efficiency
     - Efficiency at 100 uA, drivers, amplifier and divider counted
     - at least 35 %
     - 33.436 %
     - ff_1v98_125 iload=100u
     - extracted core, other blocks schematic
     - missed
   * - startup
     - Enable to within 2% of final at 100 uA
     - at most 5 us
     - 3.7044 us
     - ss_1v62_m40 iload=100u
     - extracted core, other blocks schematic
     - met
   * - startup_1v98
     - Enable to within 2% of final at 100 uA, 1.98 V supply
     - at most 5 us
     - 3.6374 us
     - ss_1v62_m40 iload=100u vdd=1.98
     - extracted core, other blocks schematic
     - met
   * - settling
     - Settling to 1% after a 10 to 100 uA step of 100 ns
     - at most 2 us
     - 1.4202 us
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - overshoots
     - Excursions past the 1% band beyond the final value after the step
     - at most 1
     - 0
     - tt
     - extracted core, other blocks schematic
     - met
   * - stress
     - Largest voltage across any device terminal pair at 1.98 V, start-up included
     - at most 5.5 V
     - 5.0873 V
     - ss_1v62_m40 iload=0 vdd=1.98
     - extracted core, other blocks schematic
     - met
   * - noload_current
     - Supply current with no load
     - at most 300 uA
     - 136.67 uA
     - tt iload=0
     - extracted core, other blocks schematic
     - met
   * - pump_headroom
     - Pump alone, rail fully on, output at 100 uA
     - at most -2.5 V
     - -2.8613 V
     - ss_1v62_m40 iload=100u
     - extracted core, other blocks schematic
     - met
   * - phase_margin_10u
     - Loop phase margin at 10 uA, averaged pump
     - at least 55 deg
     - 75.719 deg
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - phase_margin_100u
     - Loop phase margin at 100 uA, averaged pump
     - at least 55 deg
     - 69.019 deg
     - ss_1v62_m40
     - extracted core, other blocks schematic
     - met
   * - model_agreement
     - Model against transistors, output at 100 uA
     - at most 30 mV
     - 0.15845 mV
     - ss_1v62_m40
     - extracted core, other blocks schematic
     - met
   * - ctrl_bench
     - Control logic, self-checking bench failures
     - at most 0
     - 0
     - tt
     - RTL simulation
     - met
   * - ctrl_reset
     - Control logic, unknown outputs after reset in Icarus
     - at most 0
     - 0
     - tt
     - RTL simulation
     - met
   * - flow_violations
     - Control logic, routing and DRC violations after the stock flow
     - at most 0
     - 0
     - tt
     - stock flow on the control logic
     - met
   * - setup_slack_slow
     - Control logic, setup slack at the slow corner, 5% derate
     - at least 0 ns
     - 3.776 ns
     - tt
     - stock flow on the control logic
     - met
   * - hold_slack_slow
     - Control logic, hold slack at the slow corner, 5% derate
     - at least 0 ns
     - 0.6135 ns
     - tt
     - stock flow on the control logic
     - met
   * - setup_slack_fast
     - Control logic, setup slack at the fast corner, 5% derate
     - at least 0 ns
     - 4.6277 ns
     - tt
     - stock flow on the control logic
     - met
   * - hold_slack_fast
     - Control logic, hold slack at the fast corner, 5% derate
     - at least 0 ns
     - 0.1462 ns
     - tt
     - stock flow on the control logic
     - met
   * - efficiency_tt_stretch
     - Efficiency at 100 uA, typical corner
     - at least 45 %
     - 39.377 %
     - tt iload=100u
     - extracted core, other blocks schematic
     - missed (stretch)
   * - model_3sigma_stretch
     - Model-predicted output at 100 uA, mean and 3 sigma over mismatch
     - at least -2.54, at most -2.46 V
     - -2.4734 V
     - tt, 3sigma of 30 samples
     - model
     - met (stretch)
   * - core_area
     - Pump core area
     - no limit um2
     - 1.9845e+05 um2
     - the bounding box of ragnegrail_core
     - drawn layout
     - measured (stretch)
   * - vout_drift
     - Drift between the halves of the regulation window
     - at most 5 mV
     - 0.23507 mV
     - ss_1v62_m40 iload=10u
     - extracted core, other blocks schematic
     - met
   * - vneg_before_enable
     - Highest output before enable, sink connected
     - at most 0.3 V
     - 0.00042487 V
     - ff_1v98_125 iload=100u
     - extracted core, other blocks schematic
     - met
   * - vrating
     - Largest voltage on any device terminal pair over that pair's own kit rating, at 1.98 V, start-up and disable included
     - at most 100 %
     - 118.79 %
     - ss_1v62_m40 iload=0 vdd=1.98
     - extracted core, other blocks schematic
     - missed
   * - skipping_ended
     - Share of the regulation window with the skip comparator's output high
     - at most 0.02
     - 0.00016388
     - ff_1v98_125 iload=100u
     - extracted core, other blocks schematic
     - met
   * - loadstep_drift_before
     - Drift of the 10 uA output over the microsecond before the load step
     - at most 5 mV
     - 1.3015 mV
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - loadstep_skipping_before
     - Share of the microsecond before the load step with the skip comparator's output high
     - at most 0.02
     - 0.00016386
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - loadstep_drift_after
     - Drift of the 100 uA output over the last microsecond of the load-step run
     - at most 0.5 mV
     - 0.02477 mV
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - ripple_mismatch
     - Output ripple at 100 uA, peak to peak, every mismatch sample
     - at most 40 mV
     - 15.023 mV
     - tt iload=100u sample 1
     - extracted core, other blocks schematic
     - met
   * - supply_split
     - VDD current of the whole regulator at 100 uA, recorded block by block
     - at most 358 uA
     - 376.44 uA
     - ff_1v98_125 iload=100u
     - extracted core, other blocks schematic
     - missed
   * - skip_trip
     - Output at which the skip comparator trips, VNEG ramped at -10 mV/us
     - at least -2.7, at most -2.585 V
     - -2.6284 V
     - ss_1v62_m40
     - schematic
     - met
   * - skip_trip_mismatch
     - Output at which the skip comparator trips, every mismatch sample
     - at least -2.7, at most -2.585 V
     - -2.6047 V
     - tt sample 4
     - schematic
     - met
   * - clkgen_dead_time_min
     - Shortest time from one switch command off to the other on, over the RUN walk, 1.2 V rail and full rail
     - at least 1.5 ns
     - 2.498 ns
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - clkgen_dead_time_max
     - Longest time from one switch command off to the other on, over the RUN walk
     - at most 4 ns
     - 3.6777 ns
     - ss_1v62_m40
     - extracted core, other blocks schematic
     - met
   * - clkgen_s1_before_plates
     - S1 rising (MT1, MT3 off) to the first plate edge of phase 1 to 2
     - at least 0.7 ns
     - 0.81322 ns
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - clkgen_plates_before_s2
     - Last plate edge of phase 1 to 2 to S2 falling (MT2 on)
     - at least 0.7 ns
     - 0.91935 ns
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - clkgen_s2_before_plates
     - S2 rising (MT2 off) to the first plate edge of phase 2 to 1
     - at least 0.7 ns
     - 0.76859 ns
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - clkgen_plates_before_s1
     - Last plate edge of phase 2 to 1 to S1 falling (MT1, MT3 on)
     - at least 0.7 ns
     - 0.77921 ns
     - ff_1v98_125
     - extracted core, other blocks schematic
     - met
   * - clkgen_plate_pulse
     - Shortest plate-high pulse, RUN edges walked across the clock cycle
     - at least 20 ns
     - 24.406 ns
     - ss_1v62_m40
     - extracted core, other blocks schematic
     - met
   * - clkgen_switch_pulse
     - Shortest switch-on (S low) pulse, RUN edges walked across the clock cycle
     - at least 20 ns
     - 21.045 ns
     - ss_1v62_m40
     - extracted core, other blocks schematic
     - met
   * - clkgen_runts
     - Switch and plate command excursions that leave one rail and return without reaching the other
     - at most 0
     - 0
     - tt
     - extracted core, other blocks schematic
     - met
   * - clkgen_overshoot_high
     - Highest clock generator net above VDD, RUN walk, 1.98 V
     - at most 10 mV
     - 172.06 mV
     - ss_1v62_m40 vdd=1.98
     - extracted core, other blocks schematic
     - missed
   * - clkgen_overshoot_low
     - Lowest clock generator net below VSS, RUN walk, 1.98 V
     - at most 10 mV
     - 93.783 mV
     - ss_1v62_m40 vdd=1.98
     - extracted core, other blocks schematic
     - missed
   * - clkgen_s1_before_plates_slow_hot
     - S1 rising (MT1, MT3 off) to the first plate edge of phase 1 to 2, ss at 125 C and 1.98 V
     - at least 0.7 ns
     - 0.85473 ns
     - ss_1v62_m40 temp=125 vdd=1.98
     - extracted core, other blocks schematic
     - met
   * - clkgen_plates_before_s2_slow_hot
     - Last plate edge of phase 1 to 2 to S2 falling (MT2 on), ss at 125 C and 1.98 V
     - at least 0.7 ns
     - 0.96726 ns
     - ss_1v62_m40 temp=125 vdd=1.98
     - extracted core, other blocks schematic
     - met
   * - clkgen_s2_before_plates_slow_hot
     - S2 rising (MT2 off) to the first plate edge of phase 2 to 1, ss at 125 C and 1.98 V
     - at least 0.7 ns
     - 0.82386 ns
     - ss_1v62_m40 temp=125 vdd=1.98
     - extracted core, other blocks schematic
     - met
   * - clkgen_plates_before_s1_slow_hot
     - Last plate edge of phase 2 to 1 to S1 falling (MT1, MT3 on), ss at 125 C and 1.98 V
     - at least 0.7 ns
     - 0.77838 ns
     - ss_1v62_m40 temp=125 vdd=1.98
     - extracted core, other blocks schematic
     - met
   * - model_vout
     - Model's output at 100 uA
     - at least -2.575, at most -2.425 V
     - -2.49 V
     - ss_1v62_m40
     - model
     - met
   * - pwell_forward
     - Largest forward bias of any n+ node in a switch stage's p-well, from enable through disable
     - at most 0.5 V
     - 1.119 V
     - ss_1v62_m40 iload=100u
     - extracted core, other blocks schematic
     - missed
   * - pwell_forward_1v98
     - Largest forward bias of any n+ node in a switch stage's p-well, from enable through disable, 1.98 V
     - at most 0.5 V
     - 1.267 V
     - ss_1v62_m40 iload=100u vdd=1.98
     - extracted core, other blocks schematic
     - missed
   * - pwell_forward_powerup
     - Largest forward bias of any n+ node in a switch stage's p-well, power-up with EN tied to VDD
     - at most 0.5 V
     - 0.95062 V
     - tt iload=100u
     - extracted core, other blocks schematic
     - missed
   * - pump_headroom
     - Pump alone, rail fully on, output at 100 uA (extracted)
     - at most -2.5 V
     - -2.8613 V
     - ss_1v62_m40 iload=100u
     - extracted core, other blocks schematic
     - met

Model beside the transistors
----------------------------

The model (model/ragnegrail_model.py) takes its parameters from block runs at each corner. Its figures at 100 uA stand beside the whole regulator's from the same sign-off run. The noise is an estimate from .noise of the continuous-time loop, not a figure of the switched pump.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model VNEG (V)
     - Transistors VNEG (V)
     - Model ripple (mV)
     - Transistors ripple (mV)
     - Model efficiency (%)
     - Transistors efficiency (%)
     - Agreement (mV)
     - Noise estimate (uV rms)
   * - tt
     - -2.4926
     - -2.4925
     - 14.4
     - 14.9
     - 41.0
     - 39.4
     - 0.1
     - 550
   * - ss_1v62_m40
     - -2.4900
     - -2.4898
     - 15.1
     - 17.2
     - 45.5
     - 43.7
     - 0.2
     - 529
   * - ff_1v98_125
     - -2.5048
     - -2.5049
     - 14.2
     - 14.7
     - 33.3
     - 33.4
     - 0.0
     - 570

Load sweep
----------

From doc/sweep-load.rst, which holds the commands and the date of the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (uA)
     - VNEG (V)
     - Ripple (mV)
     - Efficiency (%)
     - Result
   * - tt
     - 10
     - -2.4927
     - 2.5
     - 8.64
     - holds
   * - tt
     - 25
     - -2.4926
     - 4.5
     - 18.01
     - holds
   * - tt
     - 50
     - -2.4925
     - 8.0
     - 28.21
     - holds
   * - tt
     - 75
     - -2.4925
     - 11.4
     - 34.79
     - holds
   * - tt
     - 100
     - -2.4925
     - 14.9
     - 39.38
     - holds
   * - ss_1v62_m40
     - 10
     - -2.4898
     - 3.6
     - 9.80
     - holds
   * - ss_1v62_m40
     - 25
     - -2.4898
     - 5.8
     - 20.27
     - holds
   * - ss_1v62_m40
     - 50
     - -2.4898
     - 9.5
     - 31.54
     - holds
   * - ss_1v62_m40
     - 75
     - -2.4899
     - 13.3
     - 38.71
     - holds
   * - ss_1v62_m40
     - 100
     - -2.4898
     - 17.2
     - 43.72
     - holds
   * - ff_1v98_125
     - 10
     - -2.5068
     - 3.4
     - 6.78
     - holds
   * - ff_1v98_125
     - 25
     - -2.5058
     - 4.9
     - 14.49
     - holds
   * - ff_1v98_125
     - 50
     - -2.5052
     - 8.0
     - 23.27
     - holds
   * - ff_1v98_125
     - 75
     - -2.5050
     - 11.4
     - 29.19
     - holds
   * - ff_1v98_125
     - 100
     - -2.5049
     - 14.7
     - 33.44
     - efficiency below 35 %

Plots
-----

.. figure:: datasheet/load.png

   Output and efficiency against load: points from the transistors (load sweep), lines from the model.

.. figure:: datasheet/startup.png

   Start-up at tt and 100 uA, enable at 0.2 us and disable at 7 us (regulation bench, extracted core).

.. figure:: datasheet/loadstep.png

   Load step from 10 to 100 uA at tt (load-step bench, extracted core).

.. figure:: datasheet/loop.png

   Loop gain at tt, 10 and 100 uA, with the pump as its averaged two-port (stability bench).

.. figure:: ragnegrail_core_layout.png

   Drawn pump core (make layout-picture).

