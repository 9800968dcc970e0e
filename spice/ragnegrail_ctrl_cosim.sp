.subckt ragnegrail_ctrl_cosim VDD VSS CLK RST_N EN SKIP BIAS_EN RUN READY

* INPUT BRIDGES
* One threshold at mid-rail of the lowest supply, so no input ever reads unknown and a clock
* edge can never count twice through an X.
abridge [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(SKIP VSS)]
+ [clk_d rst_n_d en_d skip_d] ctrl_adc
.model ctrl_adc adc_bridge in_low=0.81 in_high=0.81 rise_delay=2p fall_delay=2p

* LOGIC
* Icarus image built by make ctrl-vvp. The few-picosecond delays keep run ahead of the next
* clock phase. The buffers below supply the real output delay.
acore [clk_d rst_n_d en_d skip_d] [bias_en_d run_d ready_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" delay=5p
+ sim_args=["$ROOT/build/ctrl/ragnegrail_ctrl.vvp"]

* OUTPUT BRIDGES
aout [bias_en_d run_d ready_d] [bias_en_a run_a ready_a] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* OUTPUT BUFFERS
xbias_en bias_en_a VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xrun run_a VSS VSS VDD VDD RUN sky130_fd_sc_hd__buf_2
xready ready_a VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends ragnegrail_ctrl_cosim
