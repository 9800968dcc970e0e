* ragnegrail_divider: res_xhigh_po divider from VREF to VNEG, feedback and skip taps

.include ragnegrail_divider_wires.sp

* RESISTOR SEGMENTS
* The unit is 2.85 x 46.4 um of res_xhigh_po, 33.3 kohm at nominal, whose area
* keeps its mismatch near 0.4 %. Runs of up to five units are netlisted as one
* device, because each device costs as much simulation time as a unit and LVS
* merges series resistors anyway. The kit's model gives a merged run the same
* body, voltage coefficient and area mismatch, and the segments keep the strings'
* capacitance to the substrate spread along them.
.subckt ragnegrail_divider_segment A B VSS units=5
xr A B VSS sky130_fd_pr__res_xhigh_po_2p85 l={46.4*units}
.ends ragnegrail_divider_segment

.subckt ragnegrail_divider VDD VSS VREF EN TAP TRIP VNEG

* ENABLE INVERTER
xeninvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TOP END SWITCHES
* The switch to VREF adds to the top string, so it is kept near 0.1 % of it.
* While disabled the top end sits on VSS, so VNEG bleeds toward 0 V and never
* above it, and VREF supplies nothing.
xrefsw TOP ENB VREF VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xgndsw TOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  ; below 400 ohm at ss and 1.62 V

* TOP STRING, 12 UNITS
* The unit next to TAP is split at TRIP. Its 21.25 um piece is 0.46 of a unit
* (heads included), so TRIP crosses 0 V with VNEG at -2.65 V and VREF at 1.2 V.
* That centres the comparator's trip, which sits about 15 mV above the tap's own
* level and spreads about 40 mV either way over mismatch, in its -2.70 to
* -2.585 V window.
* A comparator that trips at the regulation point would, with its own spread,
* the amplifier offset and the ripple trough, fire on some parts inside the
* regulation band and lock the pump into full-rail skipping.
xt1 TOP T1 VSS ragnegrail_divider_segment units=4
xt2 T1 T2 VSS ragnegrail_divider_segment units=4
xt3 T2 TRIP VSS sky130_fd_pr__res_xhigh_po_2p85 l=164.28  ; three units and the 25.15 um piece
xt4 TRIP TAP VSS sky130_fd_pr__res_xhigh_po_2p85 l=21.25

* BOTTOM STRING, 25 UNITS
xb1 TAP B1 VSS ragnegrail_divider_segment
xb2 B1 B2 VSS ragnegrail_divider_segment
xb3 B2 B3 VSS ragnegrail_divider_segment
xb4 B3 B4 VSS ragnegrail_divider_segment
xb5 B4 VNEG VSS ragnegrail_divider_segment

* FEED-FORWARD CAPACITOR
* 0.5 pF puts its lead at the loop crossover. The bottom plate (met3) goes to
* VNEG, which the load capacitor holds, so its parasitic stays off TAP.
xcff TAP VNEG sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

xwires VSS TOP TAP TRIP VNEG ragnegrail_divider_wires

.ends ragnegrail_divider
