* ragnegrail_amp: two-stage Miller error amplifier with a proportional-integral response

.include ragnegrail_amp_wires.sp

.subckt ragnegrail_amp VDD VSS VREF EN TAP OUT RAIL SKIP

* ENABLE INVERTER
xeninvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS FROM VREF
* The switch sits on the VREF side so that no current is drawn from VREF while
* disabled. A switch below the diode would leave NB floating up to VREF.
xrefsw RTOP ENB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias RTOP NB VSS sky130_fd_pr__res_xhigh_po_0p35 l=180  ; about 1.2 Mohm, 0.5 uA at tt
xbiasdiode NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasmirror PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PB starts at VDD, and at ss and -40 C only the mirror's 0.25 uA pulls it
* down by the 1.15 V of its working VSG. Every PMOS on PB is short to keep the
* node light, so PB reaches its working level about 1.1 us after the enable
* edge there. Until then the amplifier has no tail and no second-stage load.
xpbiasdiode PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS OFF WHILE DISABLED
xnboff NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpboff PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkoff K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MILLER CAPACITOR PRESET
* While disabled X and the gate both sit at VDD, so at enable the second stage
* pulls the gate down at once and the pump starts at full rail, held by the
* skip comparator. The 0.5 uA pair alone would take microseconds to slew the
* Miller capacitor over the gate swing. The pass current limit then brings the
* gate back near its working point. The switches in the pair and under the
* second stage keep the preset from drawing current while disabled.
xpreset X EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FIRST STAGE
xtail S PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.5 uA, 1:1 with the PMOS diode
* Thick-oxide pair because TAP reaches -0.81 V while VDD is 1.98 V. Bodies on
* the common source to keep the sources low enough for 1.62 V and cold.
* 20 x 4 um each for an offset sigma near 1 mV.
xintap D1 TAP S S sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinref XR VSS S S sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpairsw X EN XR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; series with a current source output, so its drop costs nothing
xloaddiode D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadmirror X D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* 12 times the current density of the load mirror, so X rests where D1 does
* and the systematic offset stays small. Short and narrow to keep X light.
xsecond OUT X SS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondsw SS EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; wide enough to add no degeneration
xsecondload OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 3 uA

* MILLER RC
xrzero OUT NZ VSS sky130_fd_pr__res_xhigh_po_0p35 l=120  ; about 690 kohm, crossover near 1.5 MHz at 100 uA and 770 kHz at 10 uA
xcmiller NZ X sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7  ; 0.65 pF, integral corner near 350 kHz

* PASS CURRENT LIMIT
* A replica of the pass device at its own channel length, 1/95 of its width,
* compares against a 48 uA mirror and pulls X down once the replica carries
* more, far above the pass current of either working point. The replica sits
* in saturation while the pass device is near triode, so the real trip point
* lies lower. It holds the gate through the start-up ramp at ss_1v62_m40, where
* the mirror is weakest, and 48 uA leaves that ramp near full rail. The mirror
* draws only what the replica passes.
xsense K OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlimitref K NB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; 96 times the bias diode
xlimit X K VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SKIP BOOST
* While the comparator skips, VNEG is beyond its trip point and the gate must
* rise towards cut-off. A 0.25 uA pull on X lifts the gate by about 0.2 V
* through the Miller resistor while SKIP is high and leaves it about 23 mV
* higher for each skipped cycle (tt, pump as its averaged two-port). A stronger
* pull winds the gate past its working point while the pump skips, and the
* rail then sags once skipping ends.
xboostsw XB SKIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost X NB XB VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 0.25 uA, half the bias diode

* RAIL SINK
* The pump is an actively switched converter that runs backwards once VNEG is
* beyond what the rail supports, so a PMOS pass device alone cannot bring the
* rail down after an overshoot. This sink takes up to about 40 uA from the rail
* once the pass current falls below about 40 uA, and none at either working
* point (about 100 uA at 10 uA of load, 280 to 330 uA at 100 uA). A replica of
* the pass device is subtracted from a 0.5 uA reference, and the difference is
* mirrored 80 times onto the rail. The replica itself draws 1/95 of the pass
* current, about 3.5 uA at 100 uA of load.
xsinkref SA PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.5 uA, 1:1 with the PMOS diode
xsinkreplica SR OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 1/95 of the pass device
xsinkrdiode SR SR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkrmirror SA SR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkdiode SA SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink RAIL SA VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=45.8 ps=57.25  ; 80 times the diode

* GATE CLAMP
* The same difference current, four times over, is fed into X, so the gate
* stops just above the pass device's cut-off with about 10 uA still flowing.
* Without it, the skip boost and the integrator wind the gate up to VDD, and
* the way back down to the working point takes microseconds.
xclampn CN SA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampd CN CN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampp X CN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xwires VSS TAP S D1 X NZ OUT NB PB K SA SR CN ragnegrail_amp_wires

.ends ragnegrail_amp
