viera-pipe stage residue ends: drawn stage 1 residue with levels that alternate between the ends of the range
* =============================================================================
* stage_residue_ends.sp  drawn stage residue after full-scale steps
* =============================================================================

.include ../circuits/stage.sp

.param first_clock = 6
.param levels      = 8
.include common/stage_pair.sp

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
* Each level follows one at the far end of the range or at zero, so that
* every output swing end is reached from the other, as a sine near Nyquist
* does. At -0.40 V in, OUTP sits at the low end of its swing and OUTN at the
* high end, where the flip switch's gate drive is least.
Vvin   vin 0 pwl(0 -0.4
+   {t0 + 0 * tp} -0.40  {t0 + 0 * tp + 1n}  0.40
+   {t0 + 1 * tp}  0.40  {t0 + 1 * tp + 1n} -0.40
+   {t0 + 2 * tp} -0.40  {t0 + 2 * tp + 1n}  0.40
+   {t0 + 3 * tp}  0.40  {t0 + 3 * tp + 1n}  0.00
+   {t0 + 4 * tp}  0.00  {t0 + 4 * tp + 1n} -0.40
+   {t0 + 5 * tp} -0.40  {t0 + 5 * tp + 1n}  0.35
+   {t0 + 6 * tp}  0.35  {t0 + 6 * tp + 1n} -0.35
+   {t0 + 7 * tp} -0.35  {t0 + 7 * tp + 1n}  0.40)

.save v(CLK) v(PH1E) v(PH2) v(vin) v(R1P) v(R1N) v(DH1) v(DL1) v(VREFP) v(VREFN)
+     v(xs1.xmdac.xbfp.g) v(xs1.xmdac.xbfn.g)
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
let drive_p = v(xs1.xmdac.xbfp.g) - v(R1P)
let drive_n = v(xs1.xmdac.xbfn.g) - v(R1N)
wrdata residue.txt clk ph1e ph2 vin res dh dl vref drive_p drive_n
.endc
.end
