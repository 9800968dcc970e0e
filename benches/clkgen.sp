ragnegrail clock generator with its drivers and switch stages, RUN walked across the cycle

.include spice/ragnegrail_core.sp

* SUPPLY, RAIL AND OUTPUT
* The rail steps from 1.2 V to VDD halfway, so both driver speeds meet the same RUN walk.
* The output is held near the level that the pump reaches at each rail. Beyond it the
* pump runs backwards, and its well junctions load the plates as the regulator never does.
vvdd vdd 0 {vdd}
vrail rail_source 0 pwl(0 1.2 2.2u 1.2 2.21u {vdd})
rrail rail_source vrail 20
vneg neg_source 0 pwl(0 -2 2.2u -2 2.21u -2.5)
rneg neg_source vneg 100

* CLOCK AND RUN
* RUN is high for the first 0.5 us, which brings the pump nodes to their running levels.
* It then repeats every two clock periods plus 3.3 ns, so its edges walk the whole cycle
* in 16 repeats at each rail.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 500
* The source edges take 100 ps. With 50 ps ngspice stopped at ss_1v62_m40 on a
* time step too small at a RUN edge.
vrun run_source 0 pulse({vdd} 0 500n 100p 100p 53.3n 103.3n)
xrun run_source 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xcore vdd 0 clk run vrail vneg ragnegrail_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STRESS PAIRS
* The pairs come from the netlist that this run simulates, so an extracted core is covered
* device by device under its own net names.
shell python3 $ROOT/scripts/stress_pairs.py --running stress --top xcore
source stress_nets.ngs
save v(vdd) v(vrail) v(run) v(xcore.s1) v(xcore.s2) v(xcore.p1) v(xcore.p2) v(xcore.plate1) v(xcore.plate2) $stress_nets
tran 0.1n 3.9u

* OVERSHOOT OF THE GENERATOR'S NETS
* A failed let keeps the old value, so each net starts from a sentinel and counts as missing there.
let high_mv = -1e6
let low_mv = -1e6
let missing = 0
set high_node = "none"
set low_node = "none"
foreach node clk run xcore.p1 xcore.p2 xcore.s1 xcore.s2 xcore.xclk.ck xcore.xclk.ckn xcore.xclk.ckb
+ xcore.xclk.enable1n xcore.xclk.enable2n xcore.xclk.go1 xcore.xclk.go1n xcore.xclk.go2
+ xcore.xclk.go2n xcore.xclk.late xcore.xclk.laten xcore.xclk.on1 xcore.xclk.on2 xcore.xclk.on1b xcore.xclk.on1c
+ xcore.xclk.on2b xcore.xclk.on2c
+ xcore.xclk.plate1s xcore.xclk.plate2s
+ xcore.xclk.reset1n xcore.xclk.reset2n xcore.xclk.runn xcore.xclk.runp xcore.xclk.set1n
+ xcore.xclk.set2n xcore.xclk.tap1 xcore.xclk.tap2
+ xcore.xclk.tap2n xcore.xclk.tap3 xcore.xclk.window1 xcore.xclk.window2
+ xcore.xclk.xd3.slow xcore.xclk.xd4.slow
+ xcore.xclk.xe1.mid xcore.xclk.xe2.mid xcore.xclk.xl1a.mid
+ xcore.xclk.xl1b.mid xcore.xclk.xl1c.mid xcore.xclk.xl1d.mid xcore.xclk.xl2a.mid
+ xcore.xclk.xl2b.mid xcore.xclk.xl2c.mid xcore.xclk.xl2d.mid xcore.xclk.xp1.mid
+ xcore.xclk.xp2.mid xcore.xclk.xr0.slow xcore.xclk.xs1.mid xcore.xclk.xs2.mid
+ xcore.xclk.xw1.mid xcore.xclk.xw2.mid
  let value = -1e6
  let value = 1000 * vecmax(v($node) - v(vdd))
  if value < -1e5
    let missing = missing + 1
  end
  if value > high_mv
    let high_mv = value
    set high_node = "$node"
  end
  let value = -1e6
  let value = -1000 * vecmin(v($node))
  if value < -1e5
    let missing = missing + 1
  end
  if value > low_mv
    let low_mv = value
    set low_node = "$node"
  end
end
if missing > 0
  echo "overshoot: $&missing nets lack a saved vector, no figures"
else
  echo "overshoot_high_mv = $&high_mv"
  echo "overshoot above VDD set by $high_node"
  echo "overshoot_low_mv = $&low_mv"
  echo "overshoot below VSS set by $low_node"
end

source stress_pairs.ngs
wrdata clkgen.dat v(vdd) v(vrail) v(run) v(xcore.s1) v(xcore.s2) v(xcore.p1) v(xcore.p2) v(xcore.plate1) v(xcore.plate2)
.endc

.end
