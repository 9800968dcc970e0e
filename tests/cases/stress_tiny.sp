stress pairs case, four kit devices under one block

.subckt tiny_leg top mid bottom
xr top inner bottom sky130_fd_pr__res_xhigh_po_0p35 l=10
xc inner mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tiny_leg

.subckt tiny_wires out
c1 out 0 1f
.ends tiny_wires

.subckt tiny vdd vss out
xleg vdd mid vss tiny_leg
xhv out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlv mid vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1  ; drain on the gate net of xhv
xwires out tiny_wires
aprobe [%vd(out vss)] [probe_d] probe_adc
.model probe_adc adc_bridge in_low=0.9 in_high=0.9
.ends tiny

vvdd vdd 0 1.8
xdut vdd 0 out tiny
rload out 0 1meg

.end
