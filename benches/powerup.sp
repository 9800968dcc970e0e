ragnegrail power-up with EN tied to VDD

.include spice/ragnegrail.sp

.param iload=100u

* SUPPLIES AND REFERENCE
* VDD rises from 0 to its value in 0.1 us. The reference comes up with it, since a
* reference held at 1.2 V over an unpowered supply would forward-bias the n-wells
* of the devices on VREF.
vvdd vdd 0 pwl(0 0 100n {vdd})
vvref vref_source 0 pwl(0 0 100n {vref})
rvref vref_source vref 500

* CLOCK AND CONTROLS
* Clock and reset as on the regulation deck. EN is tied to VDD through its 500 ohm.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_n_source 0 pwl(0 0 50n 0 51n {vdd})
rclk clk_source clk 500
rrst rst_n_source rst_n 500
ren vdd en 500

* DEVICE UNDER TEST
xdut vdd 0 vref clk en rst_n vneg ready ragnegrail
cready ready 0 10f

* OPERATING POINT
* The poly divider has a false operating point with its taps at hundreds of volts.
.nodeset v(vneg)=0 v(xdut.tap)=0 v(xdut.trip)=0 v(xdut.xcore.n1)=0 v(xdut.xcore.n2)=0
+ v(xdut.xdivider.top)=0 v(xdut.xdivider.t1)=0 v(xdut.xdivider.t2)=0 v(xdut.xdivider.b1)=0 v(xdut.xdivider.b2)=0 v(xdut.xdivider.b3)=0 v(xdut.xdivider.b4)=0

* LOAD
* The sink carries iload only once VNEG is below about -0.2 V, as a real load would.
cload vneg 0 200p
bload 0 sink i = {iload} * 0.5 * (1 + tanh((-v(vneg) - 0.2) / 0.03))
vsink sink vneg 0

* SOLVER
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* P-WELL JUNCTIONS
* The junctions come from the netlist that this run simulates.
shell python3 $ROOT/scripts/pwell_bias.py --running pwell --top xdut
source pwell_nets.ngs
save v(vneg) v(vdd) $pwell_nets

* The slow corner comes within 2 % about 4.4 us after the ramp. The run ends at
* 7 us, and its last half microsecond gives the final value and its drift.
tran 1n 7u
source pwell_bias.ngs
wrdata powerup.dat v(vneg) v(vdd)
.endc

.end
