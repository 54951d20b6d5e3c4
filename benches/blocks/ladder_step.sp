* =============================================================================
* ladder_step.sp  tap settling after wake-up and comparator kick
* =============================================================================

.include ../../circuits/ladder.sp
.include ../../circuits/comparator.sp

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd  vdda 0 {vdd}
Vrp  vrefp 0 0.8
Vrn  vrefn 0 0.4

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* Taps start discharged, the worst case after a long sleep. PD falls at 50 ns.
Vpd  pd_s 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
Rpd  pd_s pd 50
Vpdb pdb_s 0 pwl(0 0 50n 0 50.2n {vdd})
Rpdb pdb_s pdb 50
.ic v(t50)=0 v(t55)=0 v(t60)=0 v(t65)=0 v(t70)=0 v(xdut.t45)=0 v(xdut.t75)=0

Xdut vdda 0 vrefp vrefn pd pdb t50 t55 t60 t65 t70 ladder

* -----------------------------------------------------------------------------
* Comparator load
* -----------------------------------------------------------------------------
* The twelve stage comparators, clocked at 20 MS/s from 500 ns. Odd stages
* evaluate while cka or ckb is high. At every edge one group fires and, 1 ns
* later, the other resets, as with the phases and their gap.
Vcka cka_s 0 pulse(0 {vdd} 500n 200p 200p 25.8n 50n)
Vckb ckb_s 0 pulse(0 {vdd} 525n 200p 200p 25.8n 50n)
Rcka cka_s cka 50
Rckb ckb_s ckb 50
Vhi  hi_s 0 0.65
Vlo  lo_s 0 0.55
Rhi  hi_s in_hi 200
Rlo  lo_s in_lo 200
Xdh1 vdda 0 in_hi in_lo t65 t55 cka pd dh1 comparator
Xdl1 vdda 0 in_hi in_lo t55 t65 cka pd dl1 comparator
Xdh2 vdda 0 in_hi in_lo t65 t55 ckb pd dh2 comparator
Xdl2 vdda 0 in_hi in_lo t55 t65 ckb pd dl2 comparator
Xdh3 vdda 0 in_lo in_hi t65 t55 cka pd dh3 comparator
Xdl3 vdda 0 in_lo in_hi t55 t65 cka pd dl3 comparator
Xdh4 vdda 0 in_hi in_lo t65 t55 ckb pd dh4 comparator
Xdl4 vdda 0 in_hi in_lo t55 t65 ckb pd dl4 comparator
Xdh5 vdda 0 in_hi in_lo t65 t55 cka pd dh5 comparator
Xdl5 vdda 0 in_hi in_lo t55 t65 cka pd dl5 comparator
Xdh6 vdda 0 in_lo in_hi t65 t55 ckb pd dh6 comparator
Xdl6 vdda 0 in_lo in_hi t55 t65 ckb pd dl6 comparator

.tran 0.5n 800n
.option method=gear reltol=1e-4

.control
save v(t50) v(t55) v(t60) v(t65) v(t70) v(cka) v(vdda)
run

* Settling after wake-up
meas tran f50 find v(t50) at=490n
meas tran f55 find v(t55) at=490n
meas tran f60 find v(t60) at=490n
meas tran f65 find v(t65) at=490n
meas tran f70 find v(t70) at=490n
meas tran s50 when v(t50)={f50-1e-3} rise=1
meas tran s55 when v(t55)={f55-1e-3} rise=1
meas tran s60 when v(t60)={f60-1e-3} rise=1
meas tran s65 when v(t65)={f65-1e-3} rise=1
meas tran s70 when v(t70)={f70-1e-3} rise=1
meas tran s55_10 when v(t55)={f55-10e-3} rise=1
let t_55 = (s55 - 50.1e-9) * 1e9
let t_65 = (s65 - 50.1e-9) * 1e9
let t_50 = (s50 - 50.1e-9) * 1e9
let t_60 = (s60 - 50.1e-9) * 1e9
let t_70 = (s70 - 50.1e-9) * 1e9
let t_all = vector(5)
let t_all[0] = t_50
let t_all[1] = t_55
let t_all[2] = t_60
let t_all[3] = t_65
let t_all[4] = t_70
let t_settle_ns = vecmax(t_all)
let tau_ns = (s55 - s55_10) / ln(10) * 1e9
echo "t_settle_ns = $&t_settle_ns"
echo "tau_ns = $&tau_ns"

* Tap values against their ideal levels
let err_mv = vector(5)
let err_mv[0] = (f50 - 0.50) * 1000
let err_mv[1] = (f55 - 0.55) * 1000
let err_mv[2] = (f60 - 0.60) * 1000
let err_mv[3] = (f65 - 0.65) * 1000
let err_mv[4] = (f70 - 0.70) * 1000
let tap_err_mv = vecmax(abs(err_mv))
let step_err_mv = (f65 - f55 - 0.1) * 1000
echo "tap_err_mv = $&tap_err_mv"
echo "step_err_mv = $&step_err_mv"

* Kick: largest tap excursion, and the tap error 0.1 ns before each of the
* last two decisions, 25 ns after the previous kick
meas tran k55_pk_hi max v(t55) from=700n to=800n
meas tran k55_pk_lo min v(t55) from=700n to=800n
meas tran k65_pk_hi max v(t65) from=700n to=800n
meas tran k65_pk_lo min v(t65) from=700n to=800n
let pk = vector(4)
let pk[0] = k55_pk_hi - f55
let pk[1] = f55 - k55_pk_lo
let pk[2] = k65_pk_hi - f65
let pk[3] = f65 - k65_pk_lo
let kick_peak_mv = 1000 * vecmax(pk)
echo "kick_peak_mv = $&kick_peak_mv"
meas tran a55 find v(t55) at=749.9n
meas tran b55 find v(t55) at=774.9n
meas tran a65 find v(t65) at=749.9n
meas tran b65 find v(t65) at=774.9n
let ke = vector(4)
let ke[0] = abs(a55 - f55)
let ke[1] = abs(b55 - f55)
let ke[2] = abs(a65 - f65)
let ke[3] = abs(b65 - f65)
let kick_resid_mv = 1000 * vecmax(ke)
let kd = vector(2)
let kd[0] = abs((a65 - a55) - (f65 - f55))
let kd[1] = abs((b65 - b55) - (f65 - f55))
let kick_resid_diff_mv = 1000 * vecmax(kd)
echo "kick_resid_mv = $&kick_resid_mv"
echo "kick_resid_diff_mv = $&kick_resid_diff_mv"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
