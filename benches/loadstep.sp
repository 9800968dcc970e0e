ragnegrail load step, 10 to 100 uA in 100 ns

.include spice/ragnegrail.sp

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 500

* CLOCK AND CONTROLS
* Reset is held across the first rising clock edge at 10 ns and EN rises just
* after it, so bias_en rises at 160 ns and run at 360 ns. The logic sees only
* input events, so a reset released before the first edge never clears its
* registers. The step at 7 us leaves about 6.6 us of run to settle at 10 uA,
* and the microsecond before it is checked for drift and skipping. The run goes
* on 6.5 us after the step, so the last microsecond, which gives the final value,
* holds the settled 100 uA state and not the tail of the recovery.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_n_source 0 pwl(0 0 30n 0 31n {vdd})
ven en_source 0 pwl(0 0 35n 0 36n {vdd})
rclk clk_source clk 500
rrst rst_n_source rst_n 500
ren en_source en 500

* DEVICE UNDER TEST
xdut vdd 0 vref clk en rst_n vneg ready ragnegrail
cready ready 0 10f

* OPERATING POINT
* The poly divider has a false operating point with its taps at hundreds of volts,
* which some mismatch draws found. Everything starts at ground while EN is low.
.nodeset v(vneg)=0 v(xdut.tap)=0 v(xdut.trip)=0 v(xdut.xcore.n1)=0 v(xdut.xcore.n2)=0
+ v(xdut.xdivider.top)=0 v(xdut.xdivider.t1)=0 v(xdut.xdivider.t2)=0 v(xdut.xdivider.b1)=0 v(xdut.xdivider.b2)=0 v(xdut.xdivider.b3)=0 v(xdut.xdivider.b4)=0

* LOAD
* vload in series with the sink reads the load current. The sink carries its
* current only once VNEG is below about -0.2 V, as a real load would.
vprofile profile 0 pwl(0 10u 7u 10u 7.1u 100u)
cload vneg 0 200p
vload sink vneg 0
bload 0 sink i = v(profile) * 0.5 * (1 + tanh((-v(vneg) - 0.2) / 0.03))

* The output starts from rest. A precharge of VNEG by .ic, with the pump
* nodes at rest, took ten times the CPU over the first 40 ns.

* SOLVER
* KLU, as on the regulation deck, where it was checked against the default solver.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vneg) i(vload) v(vdd) v(xdut.gate) v(xdut.vrail) xdut.skip
tran 1n 13.5u

* STATE BEFORE AND AFTER THE STEP
meas tran gate_10u_v avg v(xdut.gate) from=6u to=7u
meas tran gate_100u_v avg v(xdut.gate) from=12.5u to=13.5u
meas tran vrail_10u_v avg v(xdut.vrail) from=6u to=7u
meas tran vrail_100u_v avg v(xdut.vrail) from=12.5u to=13.5u
meas tran skip_10u_ns integ xdut.skip from=6u to=7u
let skip_10u_fraction = skip_10u_ns / (v(vdd)[0] * 1u)
echo "skip_10u_fraction = $&skip_10u_fraction"

* The deck runs in its own folder, where the post script looks. SIGNOFF_DIR is
* not in the deck's environment.
wrdata loadstep.dat v(vneg) i(vload)
.endc

.end
