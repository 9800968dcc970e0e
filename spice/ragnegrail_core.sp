.include ragnegrail_clkgen.sp
.include ragnegrail_driver.sp
.include ragnegrail_stage.sp

* CAPACITOR ROW
* Six 30 x 30 um cap_mim_m3_1 units, 1.82 pF each at nominal. The top plate
* (capm) goes to the pump node and the bottom plate (met3) to the driver, so
* the larger parasitic loads the driver and not the charge transfer.
.subckt ragnegrail_caprow TOP BOTTOM
xu1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu2 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu3 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu4 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu5 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu6 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ragnegrail_caprow

* PUMP CORE
.subckt ragnegrail_core VDD VSS CLK RUN VRAIL VNEG

* phases and drivers
xclk VDD VSS CLK RUN s1 s2 p1 p2 ragnegrail_clkgen
xd1 VRAIL VSS p1 plate1 ragnegrail_driver
xd2 VRAIL VSS p2 plate2 ragnegrail_driver

* transfer stages, MT sized to the Rout budget
xst1 VDD VSS n1 s1 ragnegrail_stage_first
xst2 VDD n1 n2 s2 ragnegrail_stage wt=20
xst3 VDD n2 VNEG s1 ragnegrail_stage wt=16

* C1 and C2, 36 units each (66 pF at nominal)
xc1a n1 plate1 ragnegrail_caprow
xc1b n1 plate1 ragnegrail_caprow
xc1c n1 plate1 ragnegrail_caprow
xc1d n1 plate1 ragnegrail_caprow
xc1e n1 plate1 ragnegrail_caprow
xc1f n1 plate1 ragnegrail_caprow
xc2a n2 plate2 ragnegrail_caprow
xc2b n2 plate2 ragnegrail_caprow
xc2c n2 plate2 ragnegrail_caprow
xc2d n2 plate2 ragnegrail_caprow
xc2e n2 plate2 ragnegrail_caprow
xc2f n2 plate2 ragnegrail_caprow

* rail decap, 18 units (33 pF), holds the driver's charge pulses
xcra VRAIL VSS ragnegrail_caprow
xcrb VRAIL VSS ragnegrail_caprow
xcrc VRAIL VSS ragnegrail_caprow
.ends ragnegrail_core
