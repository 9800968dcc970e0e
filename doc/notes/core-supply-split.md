# Supply current by block

## Bench

The supply bench (benches/supply.sp) runs the whole regulator at 100 uA with the regulation bench's clock, reset, enable, reference and load. It averages every current over 6 to 7 us, twenty whole clock periods after enable at 0.2 us. The top level has a single VDD pin, so the bench places the six blocks itself on the nets of the ragnegrail subcircuit and feeds each block's VDD and VREF pins through its own 0 V source. A change to the top level's instance list must be made in the bench as well.

| Figure | Current |
|---|---|
| idd_core_ua | core VDD pin: clock generator, MP gate charge of the three stages, deep n-well and p-well junctions |
| idd_rail_ua | pass device's VDD pin, which is the drivers' current through VRAIL |
| idd_amp_ua | amplifier's VDD pin |
| iref_amp_ua | amplifier's bias current from VREF |
| idd_divider_ua | divider's current from VREF |
| idd_divider_vdd_ua | divider's VDD pin (enable inverter and switch wells) |
| idd_comp_ua | comparator's VDD pin |
| idd_ctrl_ua | the three kit buffers after the control logic |
| idd_total_ua, iref_total_ua | the bench's VDD and VREF sources |
| efficiency_pct | load power over VDD and VREF source power |
| vout_v, skip_fraction | cycle-averaged VNEG, and the fraction of the window with SKIP high |

The figures are printed only when vout_v lies within 10 % of -2.5 V. A split taken while the loop is still starting would read as a valid budget, so the bench then prints a line saying so and no supply figures, and any row on them fails as missing.

Parameters are not visible inside the control section, so the efficiency reads the VDD and VREF source voltages back as vectors and takes the load power from a 0 V source in series with the load. The regulation bench writes {vref} inside its control section and its efficiency_pct comes out empty for that reason.

## Results

Both runs below are from the schematic with estimated wire loads, and in both the regulator had not started by the window (see the note on the regulator still off at the end of the supply run). The currents are therefore the idle split with the pump stalled, not the split at 100 uA, and the efficiency is zero.

| Figure | tt | ff_1v98_125 |
|---|---|---|
| vout_v (V) | 0.007 | 0.097 |
| idd_core_ua | 17.22 | 24.81 |
| idd_rail_ua | 0.001 | 7.25 |
| idd_amp_ua | 0.66 | 3.09 |
| idd_divider_ua (from VREF) | 0.97 | 1.05 |
| idd_comp_ua | 3.89 | 6.26 |
| idd_ctrl_ua | 0.000 | 0.002 |
| idd_total_ua | 21.77 | 41.63 |
| CPU time (min) | 10.0 | 15.5 |

The ff_1v98_125 column comes from the bench before the regulation guard was added, which printed these figures under their own names. At tt the guarded bench printed no supply figures, as intended, and the column is read from the averages that its measure lines print (core_avg and the like). A whole run takes 8 to 16 CPU-minutes here, well above the 2 minutes that the regulation bench is allowed.

## Still open

- The split at 100 uA waits for the regulator to start. A trial on a copy outside the repository, with a kit nfet pulling the pass gate low while TAP was above 50 mV, ran into the 30-minute limit of a run at ff_1v98_125 without finishing. A running pump makes the whole run slower still, so the bench entry will need a longer limit (minutes) or a faster deck.
- The bench's measurement has no test of its own yet. A test needs the measuring section in a file that a known-answer deck can also source.

## Split at 100 uA

Once the regulator started, the supply bench ran in the whole signoff run at ff_1v98_125 and 100 uA (schematic with estimated wire loads, 4.9 CPU-minutes). The budget's total was 332 uA against 358 uA for 35 %.

| Item | uA |
| --- | --- |
| pump core from VDD (clock generator, gate pairs) | 28.5 |
| drivers through the pass device (VRAIL) | 283.8 |
| amplifier from VDD | 10.3 |
| comparator | 4.5 |
| divider from VDD (switch drivers) | 0.2 |
| control logic buffers | 0.0003 |
| total from VDD | 327.4 |
| divider from VREF | 3.5 |
| amplifier bias from VREF | 0.55 |

VNEG averaged -2.492 V and the efficiency was 38.2 %. The amplifier's 10.3 uA includes the pass current limit's replica, which carries about one ninety-fifth of the pass current.
