viera-pipe stage residue: drawn stage 1 residue 45 ns into amplification, loaded by drawn stage 2
* =============================================================================
* stage_residue.sp  drawn stage residue with bench-driven phases
* =============================================================================

.include ../circuits/stage.sp

.param first_clock = 6
.param levels      = 13
.include common/stage_pair.sp

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
* Levels include +-0.39 V and +-0.40 V, where the op-amp swing is tightest,
* and both sides of each threshold.
Vvin   vin 0 pwl(0 -0.4
+   {t0 +  0 * tp} -0.40  {t0 +  0 * tp + 1n} -0.39
+   {t0 +  1 * tp} -0.39  {t0 +  1 * tp + 1n} -0.30
+   {t0 +  2 * tp} -0.30  {t0 +  2 * tp + 1n} -0.15
+   {t0 +  3 * tp} -0.15  {t0 +  3 * tp + 1n} -0.11
+   {t0 +  4 * tp} -0.11  {t0 +  4 * tp + 1n} -0.05
+   {t0 +  5 * tp} -0.05  {t0 +  5 * tp + 1n}  0.00
+   {t0 +  6 * tp}  0.00  {t0 +  6 * tp + 1n}  0.05
+   {t0 +  7 * tp}  0.05  {t0 +  7 * tp + 1n}  0.11
+   {t0 +  8 * tp}  0.11  {t0 +  8 * tp + 1n}  0.15
+   {t0 +  9 * tp}  0.15  {t0 +  9 * tp + 1n}  0.30
+   {t0 + 10 * tp}  0.30  {t0 + 10 * tp + 1n}  0.39
+   {t0 + 11 * tp}  0.39  {t0 + 11 * tp + 1n}  0.40)

.save v(CLK) v(PH1E) v(PH2) v(vin) v(R1P) v(R1N) v(DH1) v(DL1) v(VREFP) v(VREFN)
.tran 1n {tstop} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
let clk = v(CLK)
let ph1e = v(PH1E)
let ph2 = v(PH2)
let vin = v(vin)
let res = v(R1P) - v(R1N)
let dh = v(DH1)
let dl = v(DL1)
let vref = v(VREFP) - v(VREFN)
wrdata residue.txt clk ph1e ph2 vin res dh dl vref
.endc
.end
