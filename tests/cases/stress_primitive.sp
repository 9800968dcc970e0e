stress pairs case, an ideal resistor inside the block

.subckt ideal vdd vss out
xn out vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
r1 vdd out 10k
.ends ideal

xdut vdd 0 out ideal

.end
