* =============================================================================
* comparator_offset.sp  threshold from slow input ramps, up and down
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
* Clock period 10 ns. The differential input ramps from +40 mV to +160 mV
* over 120 cycles (1 mV a decision) and back, around 0.6 V common mode.
Vclk clk_s 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
Rclk clk_s clk 50
Vip  inp_s 0 pwl(0 0.62 20n 0.62 1220n 0.68 1240n 0.68 2440n 0.62)
Vin  inn_s 0 pwl(0 0.58 20n 0.58 1220n 0.52 1240n 0.52 2440n 0.58)
Rip  inp_s inp 200
Rin  inn_s inn 200

Xdut vdda 0 inp inn refp refn clk 0 out comparator
Cout out 0 20f

.tran 50p 2440n
.option method=gear reltol=1e-4

.control
save v(inp) v(inn) v(refp) v(refn) v(clk) v(out) v(vdda)
run
meas tran vsup find v(vdda) at=1n

* Sample instant of the first decision after each crossing
meas tran t_up when v(out)={vsup/2} rise=1 from=20n
meas tran t_dn when v(out)={vsup/2} fall=1 from=1230n
let t_edge_up = 5.1e-9 + floor((t_up - 5.1e-9) / 10e-9) * 10e-9 - 0.2e-9
let t_edge_dn = 5.1e-9 + floor((t_dn - 5.1e-9) / 10e-9) * 10e-9 - 0.2e-9
meas tran vp_up find v(inp) at=t_edge_up
meas tran vn_up find v(inn) at=t_edge_up
meas tran vp_dn find v(inp) at=t_edge_dn
meas tran vn_dn find v(inn) at=t_edge_dn
meas tran vrp   find v(refp) at=t_edge_up
meas tran vrn   find v(refn) at=t_edge_up
let vd_up = vp_up - vn_up
let vd_dn = vp_dn - vn_dn
let vth   = vrp - vrn

let offset_mv = ((vd_up + vd_dn) / 2 - vth) * 1000
let hyst_mv   = (vd_up - vd_dn) * 1000
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
