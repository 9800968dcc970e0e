ragnegrail supply current by block at steady state

.include spice/ragnegrail.sp

.param iload=100u

* SUPPLIES AND REFERENCE
* Each block takes VDD and VREF through its own 0 V source, so the split adds up
* exactly to the bench's supply and reference currents.
vvdd vdd 0 {vdd}
vvdd_core vdd vdd_core 0
vvdd_rail vdd vdd_rail 0
vvdd_amp vdd vdd_amp 0
vvdd_divider vdd vdd_divider 0
vvdd_comp vdd vdd_comp 0
vvdd_ctrl vdd vdd_ctrl 0
vvref vref_source 0 {vref}
rvref vref_source vref 500
vvref_amp vref vref_amp 0
vvref_divider vref vref_divider 0

* CLOCK AND CONTROLS
* As in the regulation bench. EN falls at 7.0 us, when the run has already ended.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_n_source 0 pwl(0 0 50n 0 51n {vdd})
ven en_source 0 pwl(0 0 200n 0 201n {vdd} 7000n {vdd} 7001n 0)
rclk clk_source clk 500
rrst rst_n_source rst_n 500
ren en_source en 500

* DEVICE UNDER TEST
* The top level has a single VDD pin, so the bench places its six blocks itself,
* on the same nets as the ragnegrail subcircuit, and any change there must be
* made here as well.
xctrl vdd_ctrl 0 clk rst_n en skip bias_en run ready ragnegrail_ctrl_cosim
xcore vdd_core 0 clk run vrail vneg ragnegrail_core
xpass vdd_rail 0 bias_en gate vrail ragnegrail_pass
xamp vdd_amp 0 vref_amp bias_en tap gate vrail skip ragnegrail_amp
xdivider vdd_divider 0 vref_divider bias_en tap trip vneg ragnegrail_divider
xcomp vdd_comp 0 bias_en clk trip skip ragnegrail_comp

* OPERATING POINT
* The poly divider has a false operating point with its taps at hundreds of volts,
* which some mismatch draws found. Everything starts at ground while EN is low.
.nodeset v(vneg)=0 v(tap)=0 v(trip)=0 v(xcore.n1)=0 v(xcore.n2)=0
+ v(xdivider.top)=0 v(xdivider.t1)=0 v(xdivider.t2)=0 v(xdivider.b1)=0 v(xdivider.b2)=0 v(xdivider.b3)=0 v(xdivider.b4)=0

* LOAD
cload vneg 0 200p
vload 0 load_return 0
bload load_return vneg i = {iload} * 0.5 * (1 + tanh((-v(vneg) - 0.2) / 0.03))
cready ready 0 10f

.control
set num_threads=1
save v(vneg) v(vdd) v(vref_source) v(vrail) v(gate) v(skip)
save i(vvdd) i(vvref) i(vload)
save i(vvdd_core) i(vvdd_rail) i(vvdd_amp) i(vvdd_divider) i(vvdd_comp) i(vvdd_ctrl)
save i(vvref_amp) i(vvref_divider)
tran 0.4n 7u

* WINDOW
* Twenty whole clock periods, the regulation bench's window
meas tran vout_v avg v(vneg) from=6u to=7u
meas tran vrail_v avg v(vrail) from=6u to=7u
meas tran gate_v avg v(gate) from=6u to=7u
meas tran iload_avg avg i(vload) from=6u to=7u

* CURRENT BY BLOCK
* A 0 V source carries the block's supply current from its first to its second
* node, so the current into the block is the positive reading.
meas tran core_avg avg i(vvdd_core) from=6u to=7u
meas tran rail_avg avg i(vvdd_rail) from=6u to=7u
meas tran amp_avg avg i(vvdd_amp) from=6u to=7u
meas tran divider_vdd_avg avg i(vvdd_divider) from=6u to=7u
meas tran comp_avg avg i(vvdd_comp) from=6u to=7u
meas tran ctrl_avg avg i(vvdd_ctrl) from=6u to=7u
meas tran amp_ref_avg avg i(vvref_amp) from=6u to=7u
meas tran divider_ref_avg avg i(vvref_divider) from=6u to=7u
meas tran idd_avg avg i(vvdd) from=6u to=7u
meas tran iref_avg avg i(vvref) from=6u to=7u

let idd_core_ua = 1e6 * core_avg
let idd_rail_ua = 1e6 * rail_avg
let idd_amp_ua = 1e6 * amp_avg
let idd_divider_ua = 1e6 * divider_ref_avg
let idd_divider_vdd_ua = 1e6 * divider_vdd_avg
let idd_comp_ua = 1e6 * comp_avg
let idd_ctrl_ua = 1e6 * ctrl_avg
let iref_amp_ua = 1e6 * amp_ref_avg
let idd_total_ua = -1e6 * idd_avg
let iref_total_ua = -1e6 * iref_avg

* EFFICIENCY
* Parameters do not reach the control section, so the source values and the
* load's current are read back as vectors.
let pin = -v(vdd)[0] * idd_avg - v(vref_source)[0] * iref_avg
let pout_vector = -v(vneg) * i(vload)
meas tran pout avg pout_vector from=6u to=7u
let efficiency_pct = 100 * pout / pin

* SKIPPED CYCLES IN THE WINDOW
meas tran skip_high integ v(skip) from=6u to=7u
let skip_fraction = skip_high / (v(vdd)[0] * 1u)

* FIGURES
* A split taken while the loop is still starting or has lost regulation would
* read as a valid budget, so the figures are printed only when VNEG sits within
* 10 % of its target over the window. A row on them then fails as missing.
echo "skip_fraction = $&skip_fraction"
let regulated = (vout_v lt -2.25) * (vout_v gt -2.75)
if regulated
  echo "idd_core_ua = $&idd_core_ua"
  echo "idd_rail_ua = $&idd_rail_ua"
  echo "idd_amp_ua = $&idd_amp_ua"
  echo "idd_divider_ua = $&idd_divider_ua"
  echo "idd_divider_vdd_ua = $&idd_divider_vdd_ua"
  echo "idd_comp_ua = $&idd_comp_ua"
  echo "idd_ctrl_ua = $&idd_ctrl_ua"
  echo "iref_amp_ua = $&iref_amp_ua"
  echo "idd_total_ua = $&idd_total_ua"
  echo "iref_total_ua = $&iref_total_ua"
  echo "efficiency_pct = $&efficiency_pct"
else
  echo "supply: VNEG is not regulated in the window, no supply figures"
end
.endc

.end
