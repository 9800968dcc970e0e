ragnegrail core alone with the pass device fully on

.include spice/ragnegrail_core.sp
.include spice/ragnegrail_pass.sp

.param iload=100u

* SUPPLY AND CLOCK
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 500
vrun run_source 0 {vdd}
rrun run_source run 500
ven en_source 0 {vdd}
ren en_source en 500
vgate gate 0 0

* DEVICES UNDER TEST
xpass vdd 0 en gate vrail ragnegrail_pass
xcore vdd 0 clk run vrail vneg ragnegrail_core

* LOAD
* iload for the first 3 us, then none, so one run gives the loaded and the open output.
cload vneg 0 200p
bload 0 vneg i = {iload} * (1 - u(time - 3u)) * 0.5 * (1 + tanh((-v(vneg) - 0.2) / 0.03))

.control
set num_threads=1
save v(vneg) v(vrail) i(vvdd)
tran 0.4n 5u
meas tran vout_full_v avg v(vneg) from=2.5u to=3u
meas tran voc_v avg v(vneg) from=4.5u to=5u
meas tran vrail_v avg v(vrail) from=2.5u to=3u
meas tran idd_full avg i(vvdd) from=2.5u to=3u
let idd_full_ua = -1e6 * idd_full
echo "idd_full_ua = $&idd_full_ua"
.endc

.end
