ragnegrail_ctrl co-simulation smoke test

.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/ragnegrail_ctrl_cosim.sp

* SUPPLY
vvdd vdd 0 {vdd}

* STIMULUS
* Rising clock edges at 10 ns + k x 50 ns. EN rises before the edge at 210 ns, so bias_en
* comes at 310 ns, run at 510 ns and ready at 5510 ns. SKIP is high only across the edge
* at 1060 ns. EN falls before the edge at 5810 ns.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_n_source 0 pwl(0 0 120n 0 121n {vdd})
ven en_source 0 pwl(0 0 180n 0 181n {vdd} 5780n {vdd} 5781n 0)
vskip skip_source 0 pwl(0 0 1030n 0 1031n {vdd} 1080n {vdd} 1081n 0)
rclk clk_source clk 500
rrst rst_n_source rst_n 500
ren en_source en 500
rskip skip_source skip 500

* DEVICE UNDER TEST
xctrl vdd 0 clk rst_n en skip bias_en run ready ragnegrail_ctrl_cosim

* LOADS
* About two gate inputs and a short wire on each output.
cbias_en bias_en 0 10f
crun run 0 10f
cready ready 0 10f

.tran 0.1n 6.05u

* LEVELS
.meas tran bias_en_reset_v find v(bias_en) at=100n
.meas tran run_reset_v find v(run) at=100n
.meas tran ready_reset_v find v(ready) at=100n
.meas tran bias_en_on_v find v(bias_en) at=400n
.meas tran run_on_v find v(run) at=1000n
.meas tran run_skip_v find v(run) at=1090n
.meas tran ready_on_v find v(ready) at=5700n
.meas tran bias_en_off_v find v(bias_en) at=6000n

* EDGES
.meas tran clk_rise_first when v(clk)='vdd/2' rise=1
.meas tran bias_en_rise when v(bias_en)='vdd/2' rise=1
.meas tran run_rise when v(run)='vdd/2' rise=1
.meas tran run_skip_fall when v(run)='vdd/2' fall=1
.meas tran run_skip_rise when v(run)='vdd/2' rise=2
.meas tran ready_rise when v(ready)='vdd/2' rise=1
.meas tran run_stop_fall when v(run)='vdd/2' fall=2
.meas tran ready_stop_fall when v(ready)='vdd/2' fall=1
.meas tran bias_en_stop_fall when v(bias_en)='vdd/2' fall=1

.save v(clk) v(bias_en) v(run) v(ready)

.control
set num_threads=1
.endc

.end
