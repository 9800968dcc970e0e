stress pairs case, one standard cell

.subckt cell_block vdd vss in out
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends cell_block

xdut vdd 0 in out cell_block

.end
