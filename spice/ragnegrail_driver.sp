* PLATE DRIVER ON VRAIL
* Four stages tapered by about three. The input swings to VDD, which is never
* below VRAIL, so the first stage needs no level shift.
.subckt ragnegrail_driver VRAIL VSS IN OUT
xn1 a IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp1 a IN VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xn2 b a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp2 b a VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
xn3 c b VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.65 as=1.3 pd=5.08 ps=10.16
xp3 c b VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.6 as=3.2 pd=11.9 ps=23.8
* last stage near 80 ohm at ss and 1.57 V
xn4 OUT c VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=2.54 pd=16.6 ps=20.7
xp4 OUT c VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=7.56 pd=55.2 ps=60.0  ; wider than the NMOS by more than the mobility ratio, so the rising plate keeps pace at a 1.2 V rail
.ends ragnegrail_driver
