p-well junction case, two isolated wells and three devices outside them

.subckt pwell_tiny vdd vss in out next
xsw in gate out out sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xkeep boost gate out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
xnext out gate next next sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xpull gate vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xgrounded boost vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xlogic gate vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pwell_tiny

vvdd vdd 0 1.8
xdut vdd 0 in out next pwell_tiny

.end
