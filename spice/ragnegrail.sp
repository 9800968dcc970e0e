.include ragnegrail_core.sp
.include ragnegrail_pass.sp
.include ragnegrail_amp.sp
.include ragnegrail_divider.sp
.include ragnegrail_comp.sp
.include ragnegrail_ctrl_cosim.sp

.subckt ragnegrail VDD VSS VREF CLK EN RST_N VNEG READY

* CONTROL LOGIC
xctrl VDD VSS CLK RST_N EN SKIP BIAS_EN RUN READY ragnegrail_ctrl_cosim

* PUMP
xcore VDD VSS CLK RUN VRAIL VNEG ragnegrail_core

* RAIL REGULATION
xpass VDD VSS BIAS_EN GATE VRAIL ragnegrail_pass
xamp VDD VSS VREF BIAS_EN TAP GATE VRAIL SKIP ragnegrail_amp
xdivider VDD VSS VREF BIAS_EN TAP TRIP VNEG ragnegrail_divider

* CYCLE SKIPPING
xcomp VDD VSS BIAS_EN CLK TRIP SKIP ragnegrail_comp

.ends ragnegrail
