viera-pipe residue: stage 1 residue 45 ns into amplification, loaded by stage 2
* =============================================================================
* residue.sp  stage residue over inputs out to full scale
* =============================================================================

.include ../circuits/stage.sp
.include common/supplies.sp

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* Level n is applied while the stage amplifies the level before it and is
* sampled at the PH1E fall after rising CLK edge first_clock + n.
.param fclk        = 10e6
.param tclk0       = 50n
.param tpd_release = 100n
.param first_clock = 6
.param levels      = 13
.param tstop       = {tclk0 + (first_clock + levels + 1) / fclk}

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
Vclk   clk_src 0 pulse(0 {vdd} {tclk0} 200p 200p {0.5 / fclk - 200p} {1 / fclk})
Rclk   clk_src CLK 50
Vpd    pd_src  0 pwl(0 0 {tramp} {vdd} {tpd_release} {vdd} {tpd_release + 200p} 0)
Rpd    pd_src  PD  50

* Levels include +-0.39 V and +-0.40 V, where the op-amp swing is tightest,
* and both sides of each threshold.
.param t0 = {tclk0 + (first_clock + 0.75) / fclk}
.param tp = {1 / fclk}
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
Binp   inp_src 0 V = 0.6 + 0.5 * v(vin)
Binn   inn_src 0 V = 0.6 - 0.5 * v(vin)
Rinp   inp_src VINP 200
Rinn   inn_src VINN 200

* -----------------------------------------------------------------------------
* Stage under test, its own support blocks and stage 2 as load
* -----------------------------------------------------------------------------
Xphase VDDA 0 CLK PD PDB PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+      CLKD PDS PRESET PRESETB phasegen
Xsplit VDDA 0 IBIAS PD PDB IB1 IB2 IB3 IB4 IB5 IB6 bias_split
Xladder VDDA 0 VREFP VREFN PD PDB T50 T55 T60 T65 T70 ladder
Xdrefp VREFP 0 cap_cmim w=52u l=52u
Xdrefn VREFN 0 cap_cmim w=52u l=52u
Xdvcm  VCM   0 cap_cmim w=37u l=37u

Xs1 VDDA 0 VINP VINN R1P R1N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E PH1EB PH2 PH2B PD PDB PRESET PRESETB IB1 DH1 DL1 stage
Xs2 VDDA 0 R1P R1N R2P R2N VREFP VREFN VCM T65 T55
+   PH2 PH2B PH2E PH2EB PH1 PH1B PD PDB PRESET PRESETB IB2 DH2 DL2 stage
Xwr1p R1P 0 cparasitic c=20f
Xwr1n R1N 0 cparasitic c=20f
Cdh1 DH1 0 20f
Cdl1 DL1 0 20f
Cdh2 DH2 0 20f
Cdl2 DL2 0 20f
Ciba IB3 0 10f
Cibb IB4 0 10f
Cibc IB5 0 10f
Cibd IB6 0 10f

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
