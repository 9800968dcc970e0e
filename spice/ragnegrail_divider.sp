* ragnegrail_divider: res_xhigh_po divider from VREF to VNEG, feedback and skip taps

.include ragnegrail_divider_wires.sp

* RESISTOR UNIT
* 2.85 x 46.4 um of res_xhigh_po, 33.3 kohm at nominal. The area keeps each
* unit's mismatch near 0.4 %, and 37 units give the 1.23 Mohm string.
.subckt ragnegrail_divider_unit A B VSS
xr A B VSS sky130_fd_pr__res_xhigh_po_2p85 l=46.4
.ends ragnegrail_divider_unit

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
* The unit next to TAP is split at TRIP. Its 17.45 um piece is 0.377 of a unit
* (heads included), so TRIP crosses 0 V with VNEG at -2.62 V and VREF at 1.2 V.
* A comparator that trips at the regulation point would, with its own spread,
* the amplifier offset and the ripple trough, fire on some parts inside the
* regulation band and lock the pump into full-rail skipping.
xt1 TOP T1 VSS ragnegrail_divider_unit
xt2 T1 T2 VSS ragnegrail_divider_unit
xt3 T2 T3 VSS ragnegrail_divider_unit
xt4 T3 T4 VSS ragnegrail_divider_unit
xt5 T4 T5 VSS ragnegrail_divider_unit
xt6 T5 T6 VSS ragnegrail_divider_unit
xt7 T6 T7 VSS ragnegrail_divider_unit
xt8 T7 T8 VSS ragnegrail_divider_unit
xt9 T8 T9 VSS ragnegrail_divider_unit
xt10 T9 T10 VSS ragnegrail_divider_unit
xt11 T10 T11 VSS ragnegrail_divider_unit
xt12a T11 TRIP VSS sky130_fd_pr__res_xhigh_po_2p85 l=28.88
xt12b TRIP TAP VSS sky130_fd_pr__res_xhigh_po_2p85 l=17.45

* BOTTOM STRING, 25 UNITS
xb1 TAP B1 VSS ragnegrail_divider_unit
xb2 B1 B2 VSS ragnegrail_divider_unit
xb3 B2 B3 VSS ragnegrail_divider_unit
xb4 B3 B4 VSS ragnegrail_divider_unit
xb5 B4 B5 VSS ragnegrail_divider_unit
xb6 B5 B6 VSS ragnegrail_divider_unit
xb7 B6 B7 VSS ragnegrail_divider_unit
xb8 B7 B8 VSS ragnegrail_divider_unit
xb9 B8 B9 VSS ragnegrail_divider_unit
xb10 B9 B10 VSS ragnegrail_divider_unit
xb11 B10 B11 VSS ragnegrail_divider_unit
xb12 B11 B12 VSS ragnegrail_divider_unit
xb13 B12 B13 VSS ragnegrail_divider_unit
xb14 B13 B14 VSS ragnegrail_divider_unit
xb15 B14 B15 VSS ragnegrail_divider_unit
xb16 B15 B16 VSS ragnegrail_divider_unit
xb17 B16 B17 VSS ragnegrail_divider_unit
xb18 B17 B18 VSS ragnegrail_divider_unit
xb19 B18 B19 VSS ragnegrail_divider_unit
xb20 B19 B20 VSS ragnegrail_divider_unit
xb21 B20 B21 VSS ragnegrail_divider_unit
xb22 B21 B22 VSS ragnegrail_divider_unit
xb23 B22 B23 VSS ragnegrail_divider_unit
xb24 B23 B24 VSS ragnegrail_divider_unit
xb25 B24 VNEG VSS ragnegrail_divider_unit

* FEED-FORWARD CAPACITOR
* 0.5 pF puts its lead at the loop crossover. The bottom plate (met3) goes to
* VNEG, which the load capacitor holds, so its parasitic stays off TAP.
xcff TAP VNEG sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

xwires VSS TOP TAP TRIP VNEG ragnegrail_divider_wires

.ends ragnegrail_divider
