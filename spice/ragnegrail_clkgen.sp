* LOGIC CELLS ON VDD
.subckt ragnegrail_inv VDD VSS A Y wn=0.42 wp=1 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ragnegrail_inv

.subckt ragnegrail_nand2 VDD VSS A B Y
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ragnegrail_nand2

.subckt ragnegrail_nor2 VDD VSS A B Y
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ragnegrail_nor2

.subckt ragnegrail_nor3 VDD VSS A B C Y
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb m2 B m1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc Y C m2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends ragnegrail_nor3

* Slow stage of the dead-time chains. Long channels set the delay, so the chains
* track the other 1.8 V logic over the corners.
.subckt ragnegrail_delay VDD VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ragnegrail_delay

* CLOCK GENERATOR
.subckt ragnegrail_clkgen VDD VSS CLK RUN S1 S2 P1 P2

* clock input
xi0 VDD VSS CLK clkb ragnegrail_inv
xi1 VDD VSS clkb clk1 ragnegrail_inv

* cross-coupled NOR pair, dead time from four slow stages a side
xf1 VDD VSS clkb late2 ph1 ragnegrail_nor2
xf2 VDD VSS clk1 late1 ph2 ragnegrail_nor2
xa1 VDD VSS ph1 a1 ragnegrail_delay
xa2 VDD VSS a1 a2 ragnegrail_delay
xa3 VDD VSS a2 a3 ragnegrail_delay
xa4 VDD VSS a3 late1 ragnegrail_delay
xb1 VDD VSS ph2 b1 ragnegrail_delay
xb2 VDD VSS b1 b2 ragnegrail_delay
xb3 VDD VSS b2 b3 ragnegrail_delay
xb4 VDD VSS b3 late2 ragnegrail_delay

* run latch, open only while the clock is low and both phases are off
xo1 VDD VSS clk1 ph1 ph2 open ragnegrail_nor3
xr0 VDD VSS RUN runb ragnegrail_inv
xl1 VDD VSS RUN open set_n ragnegrail_nand2
xl2 VDD VSS runb open reset_n ragnegrail_nand2
xl3 VDD VSS set_n held_n held ragnegrail_nand2
xl4 VDD VSS reset_n held held_n ragnegrail_nand2

* switch commands, high means the transfer switches are off
xs1 VDD VSS ph1 held s1n ragnegrail_nand2
xs2 VDD VSS ph2 held s2n ragnegrail_nand2
xs1a VDD VSS s1n s1b ragnegrail_inv wn=0.84 wp=2
xs1b VDD VSS s1b S1 ragnegrail_inv wn=2.5 wp=6
xs2a VDD VSS s2n s2b ragnegrail_inv wn=0.84 wp=2
xs2b VDD VSS s2b S2 ragnegrail_inv wn=2.5 wp=6

* plate timing, half the dead time after each clock edge
* The clock path carries one stage more than the run path, so a stop drops the
* idle plate before its clock edge and no runt reaches the drivers.
xc1 VDD VSS clk1 c1 ragnegrail_inv
xc2 VDD VSS c1 c2 ragnegrail_inv
xc3 VDD VSS c2 c3 ragnegrail_inv
xc4 VDD VSS c3 c4 ragnegrail_inv
xc5 VDD VSS c4 c5 ragnegrail_delay
xc6 VDD VSS c5 plate_clk ragnegrail_delay
xc7 VDD VSS plate_clk plate_clkb ragnegrail_inv
xr1 VDD VSS held r1 ragnegrail_delay
xr2 VDD VSS r1 plate_run ragnegrail_delay
xr3 VDD VSS plate_run plate_runb ragnegrail_inv
xp1 VDD VSS plate_clkb plate_runb P1 ragnegrail_nor2
xp2 VDD VSS plate_clk plate_runb P2 ragnegrail_nor2
.ends ragnegrail_clkgen
