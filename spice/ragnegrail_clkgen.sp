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
.subckt ragnegrail_nor2 VDD VSS A B Y wa=1.68 wb=0.42
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wa} l=0.15 ad={0.29*wa} as={0.29*wa} pd={2*wa+0.58} ps={2*wa+0.58}
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w={wb} l=0.15 ad={0.29*wb} as={0.29*wb} pd={2*wb+0.58} ps={2*wb+0.58}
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
.subckt ragnegrail_slow VDD VSS A Y length=85 wn=0.42 wp=0.42
xr A slow VSS sky130_fd_pr__res_high_po_0p35 l={length}
xi VDD VSS slow Y ragnegrail_inv wn={wn} wp={wp}
.ends ragnegrail_slow

* CLOCK GENERATOR
.subckt ragnegrail_clkgen VDD VSS CLK RUN S1 S2 P1 P2

* clock input
xi0 VDD VSS CLK ckn ragnegrail_inv
xi1 VDD VSS ckn ck ragnegrail_inv
xi2 VDD VSS ck ckb ragnegrail_inv

* dead-time chain
* One chain serves both phases. A switch command turns off from the start of the
* chain (tap1 or tap2) and the other one turns on from its end, so the two
* commands can never be on together.
xd1 VDD VSS ck tap1 ragnegrail_inv
xd2 VDD VSS tap1 tap2 ragnegrail_inv wn=0.84 wp=1.68  ; drives the chain, a window and a switch gate
xd3 VDD VSS tap2 tap3 ragnegrail_slow length=168 wn=0.84 wp=1.68  ; mostly resistor delay, which spreads less over the corners than gate delay
xd4 VDD VSS tap3 late ragnegrail_slow length=168 wn=0.84 wp=1.68
xd5 VDD VSS late laten ragnegrail_inv wn=0.84 wp=1.68

* window tap
xt1 VDD VSS tap2 tap2n ragnegrail_inv wn=0.84 wp=1.68

* run latch windows
* A phase is busy from the clock edge that starts it until its plate falls, and
* its latch is open for the rest of the cycle.
xw1 VDD VSS tap2 ck window1 ragnegrail_nor2 wa=3.36 wb=0.84  ; twice the minimum, so the latch opens soon after the plate falls
xw2 VDD VSS tap2n ckn window2 ragnegrail_nor2 wa=3.36 wb=0.84

* run latches
* RUN holds still while the pump runs, so its load costs current only at RUN
* edges. The latch nodes carry no load, because a latch that settles slowly
* delays the plate edge after a RUN edge near the clock edge.
xr0 VDD VSS RUN runn ragnegrail_slow length=20
xcrun VSS RUN ragnegrail_load size=10
xr1 VDD VSS runn runp ragnegrail_inv
xl1a VDD VSS window1 runp set1n ragnegrail_nand2
xl1b VDD VSS window1 runn reset1n ragnegrail_nand2
xl1c VDD VSS set1n go1n go1 ragnegrail_nand2
xl1d VDD VSS reset1n go1 go1n ragnegrail_nand2
xl2a VDD VSS window2 runp set2n ragnegrail_nand2
xl2b VDD VSS window2 runn reset2n ragnegrail_nand2
xl2c VDD VSS set2n go2n go2 ragnegrail_nand2
xl2d VDD VSS reset2n go2 go2n ragnegrail_nand2

* switch commands, high means the transfer switches are off
* Each command leaves its gate through a buffer that is slow to turn the switches
* off and fast to turn them on. The skew moves both ends of the dead time
* towards the plate edges, which spread further over the corners than the gates do.
xe1 VDD VSS late go1 enable1n ragnegrail_nand2
xe2 VDD VSS laten go2 enable2n ragnegrail_nand2
xs1 VDD VSS enable1n tap1 on1 ragnegrail_nor2 wa=3.36 wb=0.84  ; strong pull-up for a prompt turn-on
xs2 VDD VSS enable2n tap2 on2 ragnegrail_nor2 wa=3.36 wb=0.84
xs1a VDD VSS on1 on1b ragnegrail_inv wn=1.68 wp=0.42  ; weak pull-up delays the turn-off
xs1b VDD VSS on1b on1c ragnegrail_inv wn=0.6 wp=6  ; weak pull-down delays the turn-off
xs1d VDD VSS on1c S1 ragnegrail_inv wn=4 wp=10
xs2a VDD VSS on2 on2b ragnegrail_inv wn=1.68 wp=0.84  ; S2 turns off from the later tap2, so less skew
xs2b VDD VSS on2b on2c ragnegrail_inv wn=0.6 wp=6
xs2d VDD VSS on2c S2 ragnegrail_inv wn=4 wp=10

* plate commands
* Each plate gate takes the clock through a long resistor. It may be slow and
* high-impedance, because go only moves while that input holds the output low.
* Its delay lets a RUN edge near the clock edge settle in the latch before the
* plate moves, and it sets how far the switch commands lead the plates.
xrp1 ckb plate1s VSS sky130_fd_pr__res_high_po_0p35 l=200  ; 20 um shorter than xrp2 to make up for xi2
xrp2 ck plate2s VSS sky130_fd_pr__res_high_po_0p35 l=220
xp1 VDD VSS go1n plate1s P1 ragnegrail_nor2 wa=3.36 wb=0.84  ; strong pull-up, so the rising command does not trail the falling one
xp2 VDD VSS go2n plate2s P2 ragnegrail_nor2 wa=3.36 wb=0.84
.ends ragnegrail_clkgen
