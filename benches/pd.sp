viera-pipe pd: analog rail current in power-down
* =============================================================================
* pd.sp  sleep current with the clock running and stopped
* =============================================================================

.include ../circuits/adc_core.sp
.include common/loads.sp
.include common/logic.sp
.include common/supplies.sp

* The clock runs for 1 us and is then held low for 1 us; each current is
* averaged over the second half of its window.
.param fclk = 10e6

Vclk   clk_src 0 pulse(0 {vdd} 50n 200p 200p {0.5 / fclk - 200p} {1 / fclk} 10)
Rclk   clk_src CLK 50
Vpd    pd_src  0 pwl(0 0 {tramp} {vdd})
Rpd    pd_src  PD 50
Vinp   inp_src 0 0.7
Vinn   inn_src 0 0.5
Rinp   inp_src VINP 200
Rinn   inn_src VINN 200

Xadc VDDA 0 VINP VINN VREFP VREFN VCM IBIAS CLK PD
+    DH1 DH2 DH3 DH4 DH5 DH6 DL1 DL2 DL3 DL4 DL5 DL6 DF1 DF2 DF3 CLKD PDS
+    adc_core

.save i(Vdda)
.tran 1n 2u 0 5n uic

.control
run
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
meas tran idd_run avg i(Vdda) from=0.5u to=1u
meas tran idd_stop avg i(Vdda) from=1.5u to=2u
let idd_ua = -idd_run * 1e6
let idd_stopped_ua = -idd_stop * 1e6
print idd_ua idd_stopped_ua
.endc
.end
