viera-pipe wake: power-down release to settled codes, input held
* =============================================================================
* wake.sp  wake-up from the sleep operating point
* =============================================================================

.include ../circuits/adc_core.sp
.include common/loads.sp
.include common/supplies.sp

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* No .ic: the macro powers up asleep, so every node that floats in sleep
* starts from 0 V, and sleeps 2 us with the clock running before release.
* The input sits in the middle of code 240, so every stage must make a large
* residue.
.param fclk   = 10e6
.param tclk0  = 50n
.param tsleep = 2u
.param vhold  = 0.3515625
.param tstop  = {tsleep + 1.8u}

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
Vclk   clk_src 0 pulse(0 {vdd} {tclk0} 200p 200p {0.5 / fclk - 200p} {1 / fclk})
Rclk   clk_src CLK 50
Vpd    pd_src  0 pwl(0 0 {tramp} {vdd} {tsleep} {vdd} {tsleep + 200p} 0)
Rpd    pd_src  PD  50
Vinp   inp_src 0 {0.6 + 0.5 * vhold}
Vinn   inn_src 0 {0.6 - 0.5 * vhold}
Rinp   inp_src VINP 200
Rinn   inn_src VINN 200

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
Xadc VDDA 0 VINP VINN VREFP VREFN VCM IBIAS CLK PD
+    DH1 DH2 DH3 DH4 DH5 DH6 DL1 DL2 DL3 DL4 DL5 DL6 DF1 DF2 DF3 CLKD PDS
+    adc_core

* No XSPICE device, so ngspice keeps trtol 7 after the power-on, which runs
* at trtol 1 as in the ramp deck. adc_logic runs afterwards on the recorded
* decision lines (measure/replay.py).
.save v(PD) v(VDDA) v(CLKD) v(PDS)
+     v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6)
+     v(DF1) v(DF2) v(DF3)
* A whole-converter run at reltol 1e-4 costs about 6 CPU minutes a simulated
* microsecond. 1e-3 halves the timepoints, and codes are judged to 1 LSB
* (3.1 mV), far above the error it allows.
.option reltol=1e-3
.tran 1n {tstop} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
option trtol = 1
stop when time > 90n
run
option trtol = 7
delete all
resume
let pd = v(PD)
let clkd = v(CLKD)
wrdata wake.txt pd clkd
wrdata decisions.txt v(VDDA) v(CLKD) v(PDS) v(DH1) v(DH2) v(DH3) v(DH4) v(DH5) v(DH6) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DF1) v(DF2) v(DF3)
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
