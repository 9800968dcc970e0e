# CONTROL LOGIC

CTRL_RTL := rtl/ragnegrail_ctrl.sv
CTRL_VVP := build/ctrl/ragnegrail_ctrl.vvp
CTRL_BENCH_DIR := build/ctrl/bench
CTRL_RESET_DIR := build/ctrl/reset

.PHONY: ctrl-vvp ctrl

ctrl-vvp: $(CTRL_VVP)

# The image is loaded by d_cosim, so its top level must be the bare module.
$(CTRL_VVP): $(CTRL_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s ragnegrail_ctrl -o $@ $(CTRL_RTL)

# SELF-CHECKING BENCH AND RESET TEST
# Both are rebuilt from source on every call, each in a folder of its own, and
# the d_cosim image beside them is left alone, since transistor benches may be
# reading it at the same time.
ctrl:
	rm -rf $(CTRL_BENCH_DIR) $(CTRL_RESET_DIR)
	mkdir -p $(CTRL_BENCH_DIR) $(CTRL_RESET_DIR)
	verilator --cc --exe --build -j 1 -Wall --x-assign unique --x-initial unique \
	  --top-module ragnegrail_ctrl -Mdir $(CTRL_BENCH_DIR) -o ragnegrail_ctrl_bench \
	  $(CTRL_RTL) benches/ctrl_bench.cpp >$(CTRL_BENCH_DIR)/build.log 2>&1 \
	  || { cat $(CTRL_BENCH_DIR)/build.log >&2; exit 1; }
	iverilog -g2012 -Wall -s ctrl_reset -o $(CTRL_RESET_DIR)/ctrl_reset.vvp \
	  benches/ctrl_reset.sv $(CTRL_RTL) >$(CTRL_RESET_DIR)/build.log 2>&1 \
	  || { cat $(CTRL_RESET_DIR)/build.log >&2; exit 1; }
	$(CTRL_BENCH_DIR)/ragnegrail_ctrl_bench
	vvp -n $(CTRL_RESET_DIR)/ctrl_reset.vvp
