stress pairs case, a kit device without a rating

.subckt unrated vdd vss out
xnative out vdd vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1
.ends unrated

xdut vdd 0 out unrated

.end
