* =============================================================================
* comparator_thresholds.sp  stage and flash thresholds on the ladder
* =============================================================================

.include ../../circuits/ladder.sp
.include ../../circuits/comparator.sp

.param span   = 0.1
.param tstart = 20n
.param tramp  = 400n
.param thold  = 25n

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd    vdda    0 {vdd}
Vrp    vrefp_s 0 0.8
Rrp    vrefp_s vrefp 50
Vrn    vrefn_s 0 0.4
Rrn    vrefn_s vrefn 50
Xdrefp vrefp 0 cap_cmim w=52u l=52u
Xdrefn vrefn 0 cap_cmim w=52u l=52u

Xladder vdda 0 vrefp vrefn 0 vdda t50 t55 t60 t65 t70 ladder

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------
* 10 ns period, evaluating while high, rising at 5 ns + n 10 ns
Vclk   clk_s 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
Rclk   clk_s clk 50

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* Each comparator has its own differential ramp around its ideal threshold,
* from -span to +span in 40 decisions (5 mV a decision) and back, at 0.6 V
* common mode through 200 ohm.
.subckt ramp INP INN center=0 span=0.1 tstart=20n tramp=400n thold=25n
Vp  sp 0 pwl(0 {0.6 + (center - span) / 2} {tstart} {0.6 + (center - span) / 2}
+   {tstart + tramp} {0.6 + (center + span) / 2} {tstart + tramp + thold} {0.6 + (center + span) / 2}
+   {tstart + 2 * tramp + thold} {0.6 + (center - span) / 2})
Vn  sn 0 pwl(0 {0.6 - (center - span) / 2} {tstart} {0.6 - (center - span) / 2}
+   {tstart + tramp} {0.6 - (center + span) / 2} {tstart + tramp + thold} {0.6 - (center + span) / 2}
+   {tstart + 2 * tramp + thold} {0.6 - (center - span) / 2})
Rp  sp INP 200
Rn  sn INN 200
.ends ramp

Xrh  inp_h inn_h ramp center=0.1  span={span} tstart={tstart} tramp={tramp} thold={thold}
Xrl  inp_l inn_l ramp center=-0.1 span={span} tstart={tstart} tramp={tramp} thold={thold}
Xr1  inp_1 inn_1 ramp center=-0.2 span={span} tstart={tstart} tramp={tramp} thold={thold}
Xr2  inp_2 inn_2 ramp center=0    span={span} tstart={tstart} tramp={tramp} thold={thold}
Xr3  inp_3 inn_3 ramp center=0.2  span={span} tstart={tstart} tramp={tramp} thold={thold}

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------
* Taps as in the stage (DH, DL) and the flash (DF1 to DF3)
Xch  vdda 0 inp_h inn_h t65 t55 clk 0 d_h comparator
Xcl  vdda 0 inp_l inn_l t55 t65 clk 0 d_l comparator
Xcf1 vdda 0 inp_1 inn_1 t50 t70 clk 0 d_1 comparator
Xcf2 vdda 0 inp_2 inn_2 t60 t60 clk 0 d_2 comparator
Xcf3 vdda 0 inp_3 inn_3 t70 t50 clk 0 d_3 comparator
Cdh  d_h 0 20f
Cdl  d_l 0 20f
Cdf1 d_1 0 20f
Cdf2 d_2 0 20f
Cdf3 d_3 0 20f

.tran 0.5n 845n
.option method=gear reltol=1e-4

.control
save v(vdda) v(vrefp) v(vrefn) v(t50) v(t55) v(t60) v(t65) v(t70)
+ v(inp_h) v(inn_h) v(inp_l) v(inn_l) v(inp_1) v(inn_1) v(inp_2) v(inn_2) v(inp_3) v(inn_3)
+ v(d_h) v(d_l) v(d_1) v(d_2) v(d_3)
run
meas tran vsup find v(vdda) at=1n
let vh = vsup / 2

* Ladder at rest, before the first decision
meas tran rp0 find v(vrefp) at=4n
meas tran rn0 find v(vrefn) at=4n
meas tran t50_0 find v(t50) at=4n
meas tran t55_0 find v(t55) at=4n
meas tran t60_0 find v(t60) at=4n
meas tran t65_0 find v(t65) at=4n
meas tran t70_0 find v(t70) at=4n
let vr0 = rp0 - rn0
let taps = vector(5)
let taps[0] = t50_0 - (rn0 + 0.25 * vr0)
let taps[1] = t55_0 - (rn0 + 0.375 * vr0)
let taps[2] = t60_0 - (rn0 + 0.5 * vr0)
let taps[3] = t65_0 - (rn0 + 0.625 * vr0)
let taps[4] = t70_0 - (rn0 + 0.75 * vr0)
let tap_single_mv = 1000 * vecmax(abs(taps))
let tap_stage_mv = 1000 * ((t65_0 - t55_0) - vr0 / 4)
let tap_flash_mv = 1000 * ((t70_0 - t50_0) - vr0 / 2)
let pair = vector(2)
let pair[0] = tap_stage_mv
let pair[1] = tap_flash_mv
let tap_error_mv = vecmax(abs(pair))
echo "tap_single_mv = $&tap_single_mv"
echo "tap_stage_mv = $&tap_stage_mv"
echo "tap_flash_mv = $&tap_flash_mv"
echo "tap_error_mv = $&tap_error_mv"

* Reference each comparator sees, and its ideal threshold
let ref_h = v(t65) - v(t55)
let ref_l = v(t55) - v(t65)
let ref_1 = v(t50) - v(t70)
let ref_2 = v(t60) - v(t60)
let ref_3 = v(t70) - v(t50)
let ideal_h = vr0 / 4
let ideal_l = -vr0 / 4
let ideal_1 = -vr0 / 2
let ideal_2 = 0
let ideal_3 = vr0 / 2

* Thresholds
* The first decision after each crossing marks the clock edge before it. The
* down ramp is held half a clock longer at the top, so its decisions fall
* between those of the up ramp. The mean of the two crossings then halves
* the 5 mV step and removes any hysteresis. Every measure has its own name, because a
* failed one would keep the value of the comparator before.
foreach cmp h l 1 2 3
  let vin_$cmp = v(inp_$cmp) - v(inn_$cmp)
  meas tran up_$cmp when v(d_$cmp)=vh rise=1 from=10n
  meas tran dn_$cmp when v(d_$cmp)=vh fall=1 from=430n
  let edge_up_$cmp = 5.1e-9 + floor((up_$cmp - 5.1e-9) / 10e-9) * 10e-9 - 0.2e-9
  let edge_dn_$cmp = 5.1e-9 + floor((dn_$cmp - 5.1e-9) / 10e-9) * 10e-9 - 0.2e-9
  meas tran vu_$cmp find vin_$cmp at=edge_up_$cmp
  meas tran vd_$cmp find vin_$cmp at=edge_dn_$cmp
  meas tran ru_$cmp find ref_$cmp at=edge_up_$cmp
  meas tran rd_$cmp find ref_$cmp at=edge_dn_$cmp
  let threshold_$cmp = (vu_$cmp + vd_$cmp) / 2
  let error_$cmp = 1000 * (threshold_$cmp - ideal_$cmp)
  let offset_$cmp = 1000 * (threshold_$cmp - (ru_$cmp + rd_$cmp) / 2)
  let hyst_$cmp = 1000 * (vu_$cmp - vd_$cmp)
end

* Figures
let stage_error = vector(2)
let stage_error[0] = error_h
let stage_error[1] = error_l
let stage_threshold_mv = vecmax(abs(stage_error))
let flash_error = vector(3)
let flash_error[0] = error_1
let flash_error[1] = error_2
let flash_error[2] = error_3
let flash_threshold_mv = vecmax(abs(flash_error))
let hysteresis = vector(5)
let hysteresis[0] = hyst_h
let hysteresis[1] = hyst_l
let hysteresis[2] = hyst_1
let hysteresis[3] = hyst_2
let hysteresis[4] = hyst_3
let hyst_max_mv = vecmax(abs(hysteresis))
echo "offset_high_mv = $&offset_h"
echo "offset_low_mv = $&offset_l"
echo "offset_flash1_mv = $&offset_1"
echo "offset_flash2_mv = $&offset_2"
echo "offset_flash3_mv = $&offset_3"
echo "error_high_mv = $&error_h"
echo "error_low_mv = $&error_l"
echo "error_flash1_mv = $&error_1"
echo "error_flash2_mv = $&error_2"
echo "error_flash3_mv = $&error_3"
echo "hyst_max_mv = $&hyst_max_mv"
echo "stage_threshold_mv = $&stage_threshold_mv"
echo "flash_threshold_mv = $&flash_threshold_mv"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
