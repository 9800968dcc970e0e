* LOGIC CELLS ON VDD
.subckt ragnegrail_inv VDD VSS A Y wn=0.42 wp=0.42
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ragnegrail_inv

* Two-input gates tie their stack node to the opposite rail while the rail-side
* device is off. Left floating, the node is kicked a few hundred millivolts beyond
* the rail by the gate edges next to it.
* An input that holds the gate open while the other input switches the output
* goes on A of a NOR and on B of a NAND. Its channel then lies between two nodes
* that stay put, and the output edge cannot kick it beyond its rail.
.subckt ragnegrail_nand2 VDD VSS A B Y
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt mid B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ragnegrail_nand2

* The NOR's top device is wide and the one at the output narrow, so the stack node
* is held hard against the gate charge of both inputs.
.subckt ragnegrail_nor2 VDD VSS A B Y
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ragnegrail_nor2

* node load on met3
.subckt ragnegrail_load VSS A size=3
xc A VSS sky130_fd_pr__cap_mim_m3_1 w={size} l={size}
.ends ragnegrail_load

* Slow stage. The poly resistor and the inverter's gate set the delay, and the
* resistor's own capacitance loads the node that drives it. The slow node must
* feed this one inverter only. At the input of a two-input gate it would be kicked
* beyond the rails whenever the other input switches.
.subckt ragnegrail_slow VDD VSS A Y length=85
xr A slow VSS sky130_fd_pr__res_high_po_0p35 l={length}
xi VDD VSS slow Y ragnegrail_inv
.ends ragnegrail_slow

* CLOCK GENERATOR
.subckt ragnegrail_clkgen VDD VSS CLK RUN S1 S2 P1 P2

* clock input
xi0 VDD VSS CLK ckn ragnegrail_inv
xi1 VDD VSS ckn ck ragnegrail_inv
xcckn VSS ckn ragnegrail_load size=2

* dead-time chain
* One chain serves both phases. A phase starts when the delayed clock agrees with
* the clock, so the two switch commands can never be on together.
xd1 VDD VSS ck tap1 ragnegrail_slow length=90
xd2 VDD VSS tap1 tap2 ragnegrail_slow length=45
xd3 VDD VSS tap2 tap3 ragnegrail_slow length=206
xd4 VDD VSS tap3 late ragnegrail_slow length=206
xd5 VDD VSS late laten ragnegrail_slow length=15

* plate taps
* Each plate rises from the middle tap and falls one short stage later, which
* offsets the drivers' slower rising edge.
xt1 VDD VSS tap2 tap2n ragnegrail_inv
xt2 VDD VSS tap2n tap2l ragnegrail_slow length=5
xt3 VDD VSS tap2l tap2ln ragnegrail_inv
xct2 VSS tap2l ragnegrail_load size=2
xct3 VSS tap2ln ragnegrail_load size=2
xx1 VDD VSS tap2l tap2 plate1n ragnegrail_nor2
xx2 VDD VSS tap2ln tap2n plate2n ragnegrail_nor2
xcx1 VSS plate1n ragnegrail_load size=2
xcx2 VSS plate2n ragnegrail_load size=2

* run latch windows
* A phase is busy from the clock edge that starts it until its plate falls, and
* its latch is open for the rest of the cycle.
xw1 VDD VSS tap2l ck window1 ragnegrail_nor2
xw2 VDD VSS tap2ln ckn window2 ragnegrail_nor2
xcw1 VSS window1 ragnegrail_load size=2
xcw2 VSS window2 ragnegrail_load size=2

* run latches
* RUN and the latch nodes hold still while the pump runs, so their loads cost
* current only at RUN edges.
xr0 VDD VSS RUN runn ragnegrail_slow length=20
xr1 VDD VSS runn runp ragnegrail_inv
xcrun VSS RUN ragnegrail_load size=10
xcrunn VSS runn ragnegrail_load size=4
xcrunp VSS runp ragnegrail_load size=4
xl1a VDD VSS window1 runp set1n ragnegrail_nand2
xl1b VDD VSS window1 runn reset1n ragnegrail_nand2
xl1c VDD VSS set1n go1n go1 ragnegrail_nand2
xl1d VDD VSS reset1n go1 go1n ragnegrail_nand2
xl2a VDD VSS window2 runp set2n ragnegrail_nand2
xl2b VDD VSS window2 runn reset2n ragnegrail_nand2
xl2c VDD VSS set2n go2n go2 ragnegrail_nand2
xl2d VDD VSS reset2n go2 go2n ragnegrail_nand2
xcgo1 VSS go1 ragnegrail_load
xcgo1n VSS go1n ragnegrail_load size=5
xcgo2 VSS go2 ragnegrail_load
xcgo2n VSS go2n ragnegrail_load size=5
xcreset1n VSS reset1n ragnegrail_load
xcreset2n VSS reset2n ragnegrail_load

* switch commands, high means the transfer switches are off
xe1 VDD VSS late go1 enable1n ragnegrail_nand2
xe2 VDD VSS laten go2 enable2n ragnegrail_nand2
xce1 VSS enable1n ragnegrail_load size=2
xce2 VSS enable2n ragnegrail_load size=2
xs1 VDD VSS enable1n ckn on1 ragnegrail_nor2
xs2 VDD VSS enable2n ck on2 ragnegrail_nor2
xs1d VDD VSS on1 S1 ragnegrail_inv wn=4 wp=10
xs2d VDD VSS on2 S2 ragnegrail_inv wn=4 wp=10

* plate commands
* The timing input of each plate gate comes through a resistor. It may be slow and
* high-impedance, because go only moves while plate1n or plate2n holds the
* output low.
xrp1 plate1n plate1s VSS sky130_fd_pr__res_high_po_0p35 l=30
xrp2 plate2n plate2s VSS sky130_fd_pr__res_high_po_0p35 l=30
xp1 VDD VSS go1n plate1s P1 ragnegrail_nor2
xp2 VDD VSS go2n plate2s P2 ragnegrail_nor2
.ends ragnegrail_clkgen
