* ragnegrail_pass: PMOS pass device feeding the driver rail

.include ragnegrail_pass_wires.sp

.subckt ragnegrail_pass VDD VSS EN GATE VRAIL

* PASS DEVICE
* 30 um already drops 50 mV at 352 uA at ss_1v62_m40; 40 um leaves margin for
* wiring and the ss mismatch tail. Four fingers of 10 um, two inner drain strips.
xpass VRAIL GATE VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
+ ad=7.25 as=7.25 pd=51.5 ps=51.5

* GATE PULL-UP WHILE DISABLED
xpullup GATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off once EN is high, so it never loads the amplifier

xwires VSS GATE VRAIL ragnegrail_pass_wires

.ends ragnegrail_pass
