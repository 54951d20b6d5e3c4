* =============================================================================
* phasegen_timing.sp  phase gaps, early leads, CLKD, wake-up, sleep current
* =============================================================================

.include ../../circuits/phasegen.sp

* -----------------------------------------------------------------------------
* Supply, clock and power-down
* -----------------------------------------------------------------------------
* CLK is 10 MHz and falls at 50.1 ns into each period. PD falls 1 ns before a
* falling CLK edge (449 ns), rises at 1300 ns and falls again 1 ns after a
* falling edge (1951 ns).
Vdd  vdda 0 {vdd}
Vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
Rclk clk_s clk 50
Vpd  pd_s 0 pwl(0 {vdd} 449n {vdd} 449.2n 0 1300n 0 1300.2n {vdd} 1951n {vdd} 1951.2n 0)
Rpd  pd_s pd 50

Xdut vdda 0 clk pd pdb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkd pds preset presetb
+ phasegen

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* Gate capacitance of three stages and the flash on each net, with some
* margin. The routing is part of the phasegen netlist. PDB carries the bias
* kick capacitors.
Cph1   ph1     0 0.24p
Cph1b  ph1b    0 0.24p
Cph1e  ph1e    0 32f
Cph1eb ph1eb   0 16f
Cph2   ph2     0 0.24p
Cph2b  ph2b    0 0.24p
Cph2e  ph2e    0 32f
Cph2eb ph2eb   0 16f
Cpdb   pdb     0 1.7p
Cpre   preset  0 80f
Cpreb  presetb 0 120f
Cclkd  clkd    0 20f
Cpds   pds     0 20f

.tran 0.5n 2500n
.option method=gear reltol=1e-4

.control
save v(clk) v(pd) v(pdb) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(clkd) v(pds) v(preset) v(presetb) v(vdda) i(Vdd)
run
meas tran vsup find v(vdda) at=1n
let vh = vsup / 2
let v10 = vsup * 0.1
let v90 = vsup * 0.9

* Wake-up: PD falling to PDS falling
meas tran pd_a  when v(pd)=vh fall=1
meas tran pds_a when v(pds)=vh fall=1
meas tran pd_b  when v(pd)=vh fall=2
meas tran pds_b when v(pds)=vh fall=2
let t_wake_a_ns = (pds_a - pd_a) * 1e9
let t_wake_b_ns = (pds_b - pd_b) * 1e9
echo "t_wake_a_ns = $&t_wake_a_ns"
echo "t_wake_b_ns = $&t_wake_b_ns"
meas tran pre_rise when v(preset)=vh rise=1
meas tran pre_fall when v(preset)=vh fall=1
let t_preset_ns = (pre_fall - pre_rise) * 1e9
echo "t_preset_ns = $&t_preset_ns"

* PDB rise into the bias kick capacitors
meas tran tpdb trig v(pdb) val=v10 rise=1 targ v(pdb) val=v90 rise=1
let pdb_edge_ns = tpdb * 1e9
echo "pdb_edge_ns = $&pdb_edge_ns"

* Gaps at mid-rail and at 10 %, in the cycle from 1000 ns
meas tran f1 when v(ph1)=vh fall=1 from=1000n
meas tran r2 when v(ph2)=vh rise=1 from=1000n
meas tran f2 when v(ph2)=vh fall=1 from=1000n
meas tran r1 when v(ph1)=vh rise=1 from=1000n
let gap12_ns = (r2 - f1) * 1e9
let gap21_ns = (r1 - f2) * 1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
meas tran f1l when v(ph1)=v10 fall=1 from=1000n
meas tran r2l when v(ph2)=v10 rise=1 from=1000n
meas tran f2l when v(ph2)=v10 fall=1 from=1000n
meas tran r1l when v(ph1)=v10 rise=1 from=1000n
let gap12_low_ns = (r2l - f1l) * 1e9
let gap21_low_ns = (r1l - f2l) * 1e9
echo "gap12_low_ns = $&gap12_low_ns"
echo "gap21_low_ns = $&gap21_low_ns"

* Early phases: lead on the falling edge, lag on the rising edge
meas tran f1e when v(ph1e)=vh fall=1 from=1000n
meas tran f2e when v(ph2e)=vh fall=1 from=1000n
meas tran r1e when v(ph1e)=vh rise=1 from=1000n
meas tran r2e when v(ph2e)=vh rise=1 from=1000n
let lead1_ns = (f1 - f1e) * 1e9
let lead2_ns = (f2 - f2e) * 1e9
let lag1_ns = (r1e - r1) * 1e9
let lag2_ns = (r2e - r2) * 1e9
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "lag1_ns = $&lag1_ns"
echo "lag2_ns = $&lag2_ns"

* Complements against their phases
meas tran r1b when v(ph1b)=vh rise=1 from=1000n
meas tran r1eb when v(ph1eb)=vh rise=1 from=1000n
let skew1_ns = (r1b - f1) * 1e9
let skew1e_ns = (r1eb - f1e) * 1e9
echo "skew1_ns = $&skew1_ns"
echo "skew1e_ns = $&skew1e_ns"
meas tran f1eb when v(ph1eb)=vh fall=1 from=1000n
let skew1e_rise_ns = (f1eb - r1e) * 1e9
echo "skew1e_rise_ns = $&skew1e_rise_ns"

* Edges, main phases and early phases
meas tran tr1  trig v(ph1)  val=v10 rise=1 from=1000n targ v(ph1)  val=v90 rise=1 from=1000n
meas tran tf1  trig v(ph1)  val=v90 fall=1 from=1000n targ v(ph1)  val=v10 fall=1 from=1000n
meas tran tr1b trig v(ph1b) val=v10 rise=1 from=1000n targ v(ph1b) val=v90 rise=1 from=1000n
meas tran tf1b trig v(ph1b) val=v90 fall=1 from=1000n targ v(ph1b) val=v10 fall=1 from=1000n
meas tran tr2  trig v(ph2)  val=v10 rise=1 from=1000n targ v(ph2)  val=v90 rise=1 from=1000n
meas tran tf2  trig v(ph2)  val=v90 fall=1 from=1000n targ v(ph2)  val=v10 fall=1 from=1000n
meas tran tr2b trig v(ph2b) val=v10 rise=1 from=1000n targ v(ph2b) val=v90 rise=1 from=1000n
meas tran tf2b trig v(ph2b) val=v90 fall=1 from=1000n targ v(ph2b) val=v10 fall=1 from=1000n
let edges = vector(8)
let edges[0] = tr1
let edges[1] = tf1
let edges[2] = tr1b
let edges[3] = tf1b
let edges[4] = tr2
let edges[5] = tf2
let edges[6] = tr2b
let edges[7] = tf2b
let edge_ns = vecmax(edges) * 1e9
echo "edge_ns = $&edge_ns"
meas tran tr1e  trig v(ph1e)  val=v10 rise=1 from=1000n targ v(ph1e)  val=v90 rise=1 from=1000n
meas tran tf1e  trig v(ph1e)  val=v90 fall=1 from=1000n targ v(ph1e)  val=v10 fall=1 from=1000n
meas tran tr1eb trig v(ph1eb) val=v10 rise=1 from=1000n targ v(ph1eb) val=v90 rise=1 from=1000n
meas tran tf1eb trig v(ph1eb) val=v90 fall=1 from=1000n targ v(ph1eb) val=v10 fall=1 from=1000n
meas tran tr2e  trig v(ph2e)  val=v10 rise=1 from=1000n targ v(ph2e)  val=v90 rise=1 from=1000n
meas tran tf2e  trig v(ph2e)  val=v90 fall=1 from=1000n targ v(ph2e)  val=v10 fall=1 from=1000n
meas tran tr2eb trig v(ph2eb) val=v10 rise=1 from=1000n targ v(ph2eb) val=v90 rise=1 from=1000n
meas tran tf2eb trig v(ph2eb) val=v90 fall=1 from=1000n targ v(ph2eb) val=v10 fall=1 from=1000n
let edgese = vector(8)
let edgese[0] = tr1e
let edgese[1] = tf1e
let edgese[2] = tr1eb
let edgese[3] = tf1eb
let edgese[4] = tr2e
let edgese[5] = tf2e
let edgese[6] = tr2eb
let edgese[7] = tf2eb
let edge_early_ns = vecmax(edgese) * 1e9
echo "edge_early_ns = $&edge_early_ns"

* Logic clock after PH1 falls
meas tran rd when v(clkd)=vh rise=1 from=1000n
let clkd_delay_ns = (rd - f1) * 1e9
echo "clkd_delay_ns = $&clkd_delay_ns"

* Sleep, clock running: supply current and the highest phase or CLKD level
meas tran idd_sleep avg i(Vdd) from=1600n to=1900n
let idd_sleep_ua = -idd_sleep * 1e6
echo "idd_sleep_ua = $&idd_sleep_ua"
meas tran m1 max v(ph1)  from=1350n to=1940n
meas tran m2 max v(ph2)  from=1350n to=1940n
meas tran m3 max v(ph1e) from=1350n to=1940n
meas tran m4 max v(ph2e) from=1350n to=1940n
meas tran m5 max v(clkd) from=1350n to=1940n
meas tran m6 max v(preset) from=1350n to=1940n
let ms = vector(6)
let ms[0] = m1
let ms[1] = m2
let ms[2] = m3
let ms[3] = m4
let ms[4] = m5
let ms[5] = m6
let sleep_high_mv = vecmax(ms) * 1000
echo "sleep_high_mv = $&sleep_high_mv"
meas tran b1 min v(ph1b)  from=1350n to=1940n
meas tran b2 min v(ph2b)  from=1350n to=1940n
meas tran b3 min v(ph1eb) from=1350n to=1940n
meas tran b4 min v(ph2eb) from=1350n to=1940n
let bs = vector(4)
let bs[0] = b1
let bs[1] = b2
let bs[2] = b3
let bs[3] = b4
let sleep_b_drop_mv = (vsup - vecmin(bs)) * 1000
echo "sleep_b_drop_mv = $&sleep_b_drop_mv"

* Running: supply current over two periods
meas tran idd_run avg i(Vdd) from=1000n to=1200n
let idd_run_ua = -idd_run * 1e6
echo "idd_run_ua = $&idd_run_ua"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
