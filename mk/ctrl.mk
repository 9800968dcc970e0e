# CONTROL LOGIC

CTRL_RTL := rtl/ragnegrail_ctrl.sv
CTRL_VVP := build/ctrl/ragnegrail_ctrl.vvp

.PHONY: ctrl-vvp

ctrl-vvp: $(CTRL_VVP)

# The image is loaded by d_cosim, so its top level must be the bare module.
$(CTRL_VVP): $(CTRL_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s ragnegrail_ctrl -o $@ $(CTRL_RTL)
