ragnegrail regulation, enable to steady state and disable

.include spice/ragnegrail.sp

.param iload=100u

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 500

* CLOCK AND CONTROLS
* Rising clock edges at 10 ns + k x 50 ns. EN rises at 0.2 us and falls at 7.5 us,
* after the measuring window of 6.5 to 7.5 us. Start-up is timed against the
* window's cycle average, so the window must hold the settled output.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_n_source 0 pwl(0 0 50n 0 51n {vdd})
ven en_source 0 pwl(0 0 200n 0 201n {vdd} 7500n {vdd} 7501n 0)
rclk clk_source clk 500
rrst rst_n_source rst_n 500
ren en_source en 500

* DEVICE UNDER TEST
xdut vdd 0 vref clk en rst_n vneg ready ragnegrail

* OPERATING POINT
* The poly divider has a false operating point with its taps at hundreds of volts,
* which some mismatch draws found. Everything starts at ground while EN is low.
.nodeset v(vneg)=0 v(xdut.tap)=0 v(xdut.trip)=0 v(xdut.xcore.n1)=0 v(xdut.xcore.n2)=0
+ v(xdut.xdivider.top)=0 v(xdut.xdivider.t1)=0 v(xdut.xdivider.t2)=0 v(xdut.xdivider.b1)=0 v(xdut.xdivider.b2)=0 v(xdut.xdivider.b3)=0 v(xdut.xdivider.b4)=0

* LOAD
* The sink carries iload only once VNEG is below about -0.2 V, as a real load would.
cload vneg 0 200p
bload 0 sink i = {iload} * 0.5 * (1 + tanh((-v(vneg) - 0.2) / 0.03))
vsink sink vneg 0
cready ready 0 10f

* SOLVER
* KLU gives this deck the same answers as the default solver in less time.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STRESS PAIRS AND P-WELL JUNCTIONS
* The pairs and the junctions come from the netlist that this run simulates, so an extracted
* core is covered device by device under its own net names.
shell python3 $ROOT/scripts/stress_pairs.py --running stress --top xdut
shell python3 $ROOT/scripts/pwell_bias.py --running pwell --top xdut
source stress_nets.ngs
source pwell_nets.ngs
save v(vneg) v(en) v(vdd) v(vref_source) i(vvdd) i(vvref) i(vsink) xdut.skip v(xdut.vrail) v(xdut.gate) $stress_nets $pwell_nets
tran 1n 7.8u

* OUTPUT
meas tran vout_v avg v(vneg) from=6.5u to=7.5u
meas tran vneg_high max v(vneg) from=6.5u to=7.5u
meas tran vneg_low min v(vneg) from=6.5u to=7.5u
let ripple_mv = 1000 * (vneg_high - vneg_low)
meas tran vneg_max_v max v(vneg) from=0 to=200n

* SUPPLY AND EFFICIENCY
meas tran idd_avg avg i(vvdd) from=6.5u to=7.5u
meas tran iref_avg avg i(vvref) from=6.5u to=7.5u
let idd_ua = -1e6 * idd_avg
let pin = -v(vdd)[0] * idd_avg - v(vref_source)[0] * iref_avg
let pout_vector = -v(vneg) * i(vsink)
meas tran pout avg pout_vector from=6.5u to=7.5u
let efficiency_pct = 100 * pout / pin

* SKIPPED CYCLES IN THE WINDOW
meas tran skip_high_ns integ xdut.skip from=6.5u to=7.5u
let skip_fraction = skip_high_ns / (v(vdd)[0] * 1u)

echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
echo "efficiency_pct = $&efficiency_pct"
echo "skip_fraction = $&skip_fraction"

source stress_pairs.ngs
source pwell_bias.ngs
wrdata regulation.dat v(vneg) v(en) v(xdut.vrail) v(xdut.gate) xdut.skip
.endc

.end
