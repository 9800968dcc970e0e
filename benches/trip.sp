* ragnegrail skip trip point: divider and comparator, VNEG ramped through the trip

* SUPPLIES AND REFERENCE
vdddiv vdddiv 0 {vdd}
vddcomp vddcomp 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 500

* ENABLE, CLOCK AND OUTPUT
* EN rises at 0.5 us. VNEG falls to -2.575 V in 1 us, settles for 1 us,
* then ramps at -10 mV/us to -2.715 V, past both ends of the trip row. EN falls
* at 17 us and VNEG returns to 0 V.
ven ensrc 0 pwl(0 0 0.5u 0 0.501u {vdd} 17u {vdd} 17.001u 0)
ren ensrc en 500
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clksrc clk 500
vneg vnegsrc 0 pwl(0 0 0.5u 0 1.5u -2.575 2.5u -2.575 16.5u -2.715 17.2u -2.715 18.2u 0)
rneg vnegsrc vneg 500

* DEVICES UNDER TEST
xdivider vdddiv 0 vref en tap trip vneg ragnegrail_divider
xcomp vddcomp 0 en clk trip skip ragnegrail_comp

* SKIP LOAD
* input of the control logic's kit buffer
xloadp skipb skip vddcomp vddcomp sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xloadn skipb skip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36

.control
set num_threads=1
save v(vneg) v(tap) v(trip) v(skip) v(clk) i(vrefsrc) i(vddcomp)
tran 0.4n 19u

* TRIP POINT
meas tran skip_settled_v find v(skip) at=2.5u
meas tran skip_rise when v(skip)=0.9 rise=1 td=2.5u
meas tran trip_vneg_v find v(vneg) at=skip_rise
let half = 25.5n
let period = 50n
let skip_delay = skip_rise - half - period*floor((skip_rise - half)/period)
let skip_delay_ns = skip_delay*1e9
echo "skip_delay_ns = $&skip_delay_ns"

* ENABLED CURRENTS
meas tran divider_ua avg i(vrefsrc) from=2u to=2.5u
meas tran comp_ua avg i(vddcomp) from=2u to=2.5u
let divider_ua = -divider_ua*1e6
let comp_ua = -comp_ua*1e6
echo "divider_ua = $&divider_ua"
echo "comp_ua = $&comp_ua"

* DISABLED
meas tran disabled_tap_v max v(tap) from=17.1u to=19u
meas tran disabled_skip_v max v(skip) from=17.1u to=19u
meas tran disabled_vref_ua avg i(vrefsrc) from=18.5u to=19u
meas tran disabled_comp_ua avg i(vddcomp) from=18.5u to=19u
let disabled_vref_ua = -disabled_vref_ua*1e6
let disabled_comp_ua = -disabled_comp_ua*1e6
echo "disabled_vref_ua = $&disabled_vref_ua"
echo "disabled_comp_ua = $&disabled_comp_ua"
.endc

.end
