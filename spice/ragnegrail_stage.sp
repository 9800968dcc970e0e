* FIRST TRANSFER STAGE
* MT1 and MN1 sit in one isolated p-well on OUT (N1) inside the deep n-well on
* VDD. N1 rests at ground while MT1 conducts, so S drives MN1 directly.
.subckt ragnegrail_stage_first VDD IN OUT S
* MT1 40/0.5, half the old width, at the top of the Rout budget
xmt IN gate OUT OUT sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=6 as=7.5 pd=46 ps=57.5
* gate pair sized to swing the MT gate within 0.5 ns
xmp gate S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
xmn gate S OUT OUT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
.ends ragnegrail_stage_first

* BOOSTED TRANSFER STAGE
* OUT moves by a rail each half cycle, so MN takes S through CB and the keeper
* MK parks its gate on OUT while MT conducts.
.subckt ragnegrail_stage VDD IN OUT S wt=20
xmt IN gate OUT OUT sky130_fd_pr__nfet_g5v0d10v5 w={wt} l=0.5 nf=2 ad={0.075*wt} as={0.15*wt} pd={1.15*wt} ps={2.3*wt}
xmp gate S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
xmn gate boost OUT OUT sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
* weak and long, so the boost outlasts the half cycle at 125 C
xmk boost gate OUT OUT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.44 ps=1.44
* CB 0.29 pF, about 30 times the boost node
xcb boost S sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends ragnegrail_stage
