* =============================================================================
* comparator_dec.sp  decision time at 10 mV overdrive
* =============================================================================

.include ../../circuits/comparator.sp

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd  vdda 0 {vdd}
Vrp  refp_s 0 0.65
Vrn  refn_s 0 0.55
Rrp  refp_s refp 1k
Rrn  refn_s refn 1k
Crp  refp 0 1.5p
Crn  refn 0 1.5p

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* 10 MHz clock, high from 50 ns. Inputs change in reset: cycle 0 gives
* -10 mV of overdrive, cycle 1 +10 mV, cycle 2 -10 mV. A long reset and a long
* hold follow, so that the supply current is read after the subthreshold tails
* of the floating source nodes have died out.
Vclk clk_s 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd}
+ 200n {vdd} 200.2n 0 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 1300n 0 1300.2n {vdd})
Rclk clk_s clk 50
Vip  inp_s 0 pwl(0 0.645 110n 0.645 110.2n 0.655 210n 0.655 210.2n 0.645)
Vin  inn_s 0 pwl(0 0.555 110n 0.555 110.2n 0.545 210n 0.545 210.2n 0.555)
Rip  inp_s inp 200
Rin  inn_s inn 200

Xdut vdda 0 inp inn refp refn clk 0 out comparator
Cout out 0 20f

.tran 50p 2300n
.option method=gear reltol=1e-4

.control
save v(clk) v(out) v(vdda) i(Vdd)
run
meas tran vsup find v(vdda) at=1n
meas tran t_clk1 when v(clk)={vsup/2} rise=2
meas tran t_up   when v(out)={0.9*vsup} rise=1 from=140n
meas tran t_clk2 when v(clk)={vsup/2} rise=3
meas tran t_dn   when v(out)={0.1*vsup} fall=1 from=240n
let t_pos = (t_up - t_clk1) * 1e9
let t_neg = (t_dn - t_clk2) * 1e9
let t_worst = t_pos
if t_neg > t_pos
  let t_worst = t_neg
end
echo "t_dec_pos_ns = $&t_pos"
echo "t_dec_neg_ns = $&t_neg"
echo "t_dec_ns = $&t_worst"
meas tran out_low  find v(out) at=149n
meas tran out_high find v(out) at=249n

* Supply current in reset and once decided
meas tran idd_reset avg i(Vdd) from=1250n to=1299n
meas tran idd_held  avg i(Vdd) from=2250n to=2299n
let idd_reset_na = -idd_reset * 1e9
let idd_held_na  = -idd_held * 1e9
echo "idd_reset_na = $&idd_reset_na"
echo "idd_held_na = $&idd_held_na"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
