viera-pipe ramp: whole converter on transistors, 100-sample staircase ramp
* =============================================================================
* ramp.sp  whole-converter ramp against the ideal quantiser
* =============================================================================

.include ../circuits/adc_core.sp
.include common/loads.sp
.include common/supplies.sp

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The ramp's sample n is taken by the PH1E fall after rising CLK edge
* first_clock + n. Each level is applied a quarter period after the previous
* sample, while stage 1 amplifies, with a 1 ns edge.
.param fclk        = 10e6
.param tclk0       = 50n
.param tpd_release = 100n
.param first_clock = 12
.param samples     = 100
.param tstop       = {tclk0 + (first_clock + samples + 6) / fclk}

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
Vclk   clk_src 0 pulse(0 {vdd} {tclk0} 200p 200p {0.5 / fclk - 200p} {1 / fclk})
Rclk   clk_src CLK 50
Vpd    pd_src  0 pwl(0 0 {tramp} {vdd} {tpd_release} {vdd} {tpd_release + 200p} 0)
Rpd    pd_src  PD  50

* Window of the power measure, passed to .control as node voltages
Vwin0  win_start 0 {tclk0 + first_clock / fclk}
Vwin1  win_stop  0 {tclk0 + (first_clock + samples) / fclk}

Bstep  step 0 V = max(0, min(({samples - 1}),
+   floor((time - ({tclk0})) * ({fclk}) - 0.75) - ({first_clock})
+   + min(1, ((time - ({tclk0})) * ({fclk}) - 0.75 - floor((time - ({tclk0})) * ({fclk}) - 0.75)) / ({1n * fclk}))))
Bvin   vin 0 V = -0.4 + 0.8 * v(step) / ({samples - 1})
Binp   inp_src 0 V = 0.6 + 0.5 * v(vin)
Binn   inn_src 0 V = 0.6 - 0.5 * v(vin)
Rinp   inp_src VINP 200
Rinn   inn_src VINN 200

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
Xadc VDDA 0 VINP VINN VREFP VREFN VCM IBIAS CLK PD
+    DH1 DH2 DH3 DH4 DH5 DH6 DL1 DL2 DL3 DL4 DL5 DL6 DF1 DF2 DF3 CLKD PDS
+    adc_core

* -----------------------------------------------------------------------------
* Simulator settings
* -----------------------------------------------------------------------------
* The deck holds no XSPICE device. ngspice cuts trtol from 7 to 1 for the
* whole circuit when it holds one, which doubles the timepoints of a ramp, so
* adc_logic runs afterwards on the recorded decision lines (measure/replay.py).
* The power-on runs at trtol 1, because the comparators' hold latches resolve
* in weak inversion while the rail ramps, and at trtol 7 the wake deck stopped
* there at ss_cold ('timestep too small' at node dh1, 11 ns).
.param reltol_tran = 1e-3
.param trtol_tran  = 7
.csparam reltol_tran = {reltol_tran}
.csparam trtol_tran  = {trtol_tran}

.save v(CLK) v(vin) v(xadc.ph1e) v(xadc.ph1) v(xadc.ph2) v(CLKD) v(PDS)
+     v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6)
+     v(DF1) v(DF2) v(DF3)
+     i(Vdda) v(VDDA) v(win_start) v(win_stop)
+     v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
+     v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
.tran 1n {tstop} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
option reltol = $&reltol_tran
option trtol = 1
stop when time > 90n
run
option trtol = $&trtol_tran
delete all
resume
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
let from = v(win_start)[0]
let to = v(win_stop)[0]
meas tran idd_avg avg i(Vdda) from=$&from to=$&to
meas tran vdda_avg avg v(VDDA) from=$&from to=$&to
let analog_mw = -idd_avg * vdda_avg * 1000
print analog_mw
let clk = v(CLK)
let ph1e = v(xadc.ph1e)
let clkd = v(CLKD)
let vin = v(vin)
wrdata ramp.txt clk vin ph1e clkd
wrdata decisions.txt v(VDDA) v(CLKD) v(PDS) v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DF1) v(DF2) v(DF3)
let ph1 = v(xadc.ph1)
let ph2 = v(xadc.ph2)
let res1 = v(xadc.r1p) - v(xadc.r1n)
let res2 = v(xadc.r2p) - v(xadc.r2n)
let res3 = v(xadc.r3p) - v(xadc.r3n)
let res4 = v(xadc.r4p) - v(xadc.r4n)
let res5 = v(xadc.r5p) - v(xadc.r5n)
let res6 = v(xadc.r6p) - v(xadc.r6n)
wrdata residues.txt ph1 ph2 res1 res2 res3 res4 res5 res6
.endc
.end
