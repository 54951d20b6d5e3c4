viera-pipe stage threshold: drawn stage comparators on the ladder, thresholds by a bench search
* =============================================================================
* stage_threshold.sp  drawn stage thresholds of DH and DL
* =============================================================================

.include ../circuits/stage.sp
.include ../circuits/ladder.sp

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The macro powers on asleep, PD falls at tpd and PRESET ends tpreset later,
* as the phase generator's wake-up count holds it. The stage then tracks its
* input with its top plates open, as at the converter's decision instant, and
* its comparators decide at tdecide + n tstep for thigh each: DL for the
* first steps / 2 decisions, DH for the rest.
.param tramp    = 20n
.param tedge    = 200p
.param tpd      = 60n
.param tpreset  = 150n
.param ttrack   = {tpd + tpreset + 2n}
.param topen    = {ttrack + 10n}
.param tdecide  = {ttrack + 20n}
.param tstep    = 20n
.param thigh    = 10n
.param steps    = 14
.param tstop    = {tdecide + steps * tstep}

* -----------------------------------------------------------------------------
* Supplies, references, ladder and bias
* -----------------------------------------------------------------------------
* The references come through the bench's 50 ohm sources with the
* converter's decoupling, and both comparators sit on the converter's ladder
* taps.
Vdda   VDDA     0 pwl(0 0 {tramp} {vdd})
Vrefp  refp_src 0 pwl(0 0 {tramp} 0.8)
Rrefp  refp_src VREFP 50
Vrefn  refn_src 0 pwl(0 0 {tramp} 0.4)
Rrefn  refn_src VREFN 50
Vcm    vcm_src  0 pwl(0 0 {tramp} 0.6)
Rcm    vcm_src  VCM 50
Xdrefp VREFP 0 cap_cmim w=52u l=52u
Xdrefn VREFN 0 cap_cmim w=52u l=52u
Xdvcm  VCM   0 cap_cmim w=37u l=37u

Xladder VDDA 0 VREFP VREFN PD PDB T50 T55 T60 T65 T70 ladder

* The stage's IBIAS pin is the foot of its PMOS bias branch, so the bench
* pulls 10 uA out of it into its own sink rail, ramped with the rail.
Vsink  bench_sink 0 0
Ibias  IB bench_sink pwl(0 0 {tramp} 10u)

* -----------------------------------------------------------------------------
* Power-down, preset and phases
* -----------------------------------------------------------------------------
* The complements ride on a copy of the rail ramp, and 200 ohm stands in for
* the phase generator's drivers.
.param tpre_on  = {tpd + 0.5n}
.param tpre_off = {tpd + tpreset}
Vhigh  phase_rail 0 pwl(0 0 {tramp} {vdd})
Vpd    pd_src   0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd + tedge} 0)
Rpd    pd_src   PD 200
Vpdb   pdb_src  0 pwl(0 0 {tpd} 0 {tpd + tedge} {vdd})
Rpdb   pdb_src  PDB 200
Vpre   pre_src  0 pwl(0 0 {tpre_on} 0 {tpre_on + tedge} {vdd} {tpre_off} {vdd} {tpre_off + tedge} 0)
Rpre   pre_src  PRESET 200
Vpreb  preb_src phase_rail pwl(0 0 {tpre_on} 0 {tpre_on + tedge} {-vdd} {tpre_off} {-vdd} {tpre_off + tedge} 0)
Rpreb  preb_src PRESETB 200

Vphs   phs_src  0 pwl(0 0 {ttrack} 0 {ttrack + tedge} {vdd})
Rphs   phs_src  PHS 200
Vphsb  phsb_src phase_rail pwl(0 0 {ttrack} 0 {ttrack + tedge} {-vdd})
Rphsb  phsb_src PHSB 200
Vphse  phse_src 0 pwl(0 0 {ttrack} 0 {ttrack + tedge} {vdd} {topen} {vdd} {topen + tedge} 0)
Rphse  phse_src PHSE 200
Vpha   pha_src  0 0
Rpha   pha_src  PHA 200
Rphab  phase_rail PHAB 200

* The comparator clock is buffered by an inv_8, as PH1EB is in the phase
* generator, and carries the clock load of the two other odd stages and the
* flash besides this stage's own comparators.
Vck    ck_in    0 pulse(0 {vdd} {tdecide - tedge / 2} {tedge} {tedge} {thigh - tedge} {tstep} {steps})
XBck   ck_b     ck_in VDDA 0 sg13g2_inv_2
XDck   PHSEB    ck_b  VDDA 0 sg13g2_inv_8
Cck    PHSEB    0 150f

* -----------------------------------------------------------------------------
* Input search
* -----------------------------------------------------------------------------
* The input is 0.6 V plus and minus half of its command through 200 ohm a
* side. The command starts at the ideal threshold, -0.1 V for DL and then
* +0.1 V for DH, and an accumulator moves it after each decision by the step
* that its window carries, down after a 1 and up after a 0: 64 mV halving
* to 2 mV, which leaves each threshold within a 2 mV bracket. Each window
* opens 0.5 ns after the clock falls, while the latch holds the decision.
.param half = {steps / 2}
.param tsel = {tdecide + half * tstep - 4n}
.param tw   = 2n
.param tr   = 0.2n
.param tw0  = {tdecide + thigh + 0.5n}
.param sw   = {1 / (tw - tr)}

.subckt step_six OUT t0=0 tstep=20n tw=2n tr=0.2n sw=1
V1 OUT n1 pwl(0 0 {t0} 0 {t0 + tr} {0.064 * sw} {t0 + tw - tr} {0.064 * sw} {t0 + tw} 0)
V2 n1  n2 pwl(0 0 {t0 + tstep} 0 {t0 + tstep + tr} {0.032 * sw} {t0 + tstep + tw - tr} {0.032 * sw} {t0 + tstep + tw} 0)
V3 n2  n3 pwl(0 0 {t0 + 2 * tstep} 0 {t0 + 2 * tstep + tr} {0.016 * sw} {t0 + 2 * tstep + tw - tr} {0.016 * sw} {t0 + 2 * tstep + tw} 0)
V4 n3  n4 pwl(0 0 {t0 + 3 * tstep} 0 {t0 + 3 * tstep + tr} {0.008 * sw} {t0 + 3 * tstep + tw - tr} {0.008 * sw} {t0 + 3 * tstep + tw} 0)
V5 n4  n5 pwl(0 0 {t0 + 4 * tstep} 0 {t0 + 4 * tstep + tr} {0.004 * sw} {t0 + 4 * tstep + tw - tr} {0.004 * sw} {t0 + 4 * tstep + tw} 0)
V6 n5  0  pwl(0 0 {t0 + 5 * tstep} 0 {t0 + 5 * tstep + tr} {0.002 * sw} {t0 + 5 * tstep + tw - tr} {0.002 * sw} {t0 + 5 * tstep + tw} 0)
.ends step_six

Vsell  SELL 0 pwl(0 1 {tsel} 1 {tsel + 1n} 0)
Vselh  SELH 0 pwl(0 0 {tsel} 0 {tsel + 1n} 1)
Xwl    WINL step_six t0={tw0}                 tstep={tstep} tw={tw} tr={tr} sw={sw}
Xwh    WINH step_six t0={tw0 + half * tstep}  tstep={tstep} tw={tw} tr={tr} sw={sw}

Bcmd   cmd  0 V = v(SELL) * (v(ACCL) - 0.1) + v(SELH) * (v(ACCH) + 0.1)
Bip    ip   0 V = 0.6 + 0.5 * v(cmd)
Bin    in   0 V = 0.6 - 0.5 * v(cmd)
Rip    ip   INP 200
Rin    in   INN 200
Cal    ACCL 0 1p
Bal    0    ACCL I = 1p * v(WINL) * (1 - 2 * v(DL) / max(v(VDDA), 0.5))
Cah    ACCH 0 1p
Bah    0    ACCH I = 1p * v(WINH) * (1 - 2 * v(DH) / max(v(VDDA), 0.5))

* -----------------------------------------------------------------------------
* Stage under test
* -----------------------------------------------------------------------------
* Its output sees the input of a next stage, 30 fF a side of route and
* comparator inputs besides its sampling capacitors, which stay open here.
Xs1   VDDA 0 INP INN OUTP OUTN VREFP VREFN VCM T65 T55
+     PHS PHSB PHSE PHSEB PHA PHAB PD PDB PRESET PRESETB IB DH DL stage
Cinp  INP  0 30f
Cinn  INN  0 30f
Coutp OUTP 0 30f
Coutn OUTN 0 30f
Cdh   DH   0 20f
Cdl   DL   0 20f

.save v(VDDA) v(INP) v(INN) v(DH) v(DL)
.csparam tdecide_cs = {tdecide}
.csparam tstep_cs   = {tstep}
.csparam thigh_cs   = {thigh}
.tran 1n {tstop} 0 2n uic

.control
set numdgt = 10
option reltol = 1e-3
option trtol = 1
stop when time > 90n
run
option trtol = 7
delete all
resume
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"

meas tran vsup find v(VDDA) at=$&tdecide_cs
let vh = vsup / 2
let vid = v(INP) - v(INN)

* Bracket of each search
* Each decision's input is read just before its clock rises, and the
* decision 1 ns before the clock falls. The threshold is the middle of the
* highest input decided 0 and the lowest decided 1. A search whose decisions
* all agree prints no threshold, so the row fails.
let low_0 = -1
let low_1 = 1
let high_0 = -1
let high_1 = 1
let count = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let at = tdecide_cs + count * tstep_cs - 0.1e-9
  meas tran q_{$i} find vid at=at
  let at = at + thigh_cs - 0.9e-9
  meas tran dl_{$i} find v(DL) at=at
  meas tran dh_{$i} find v(DH) at=at
  let q = q_$i
  if count < 7
    if dl_$i > vh
      if q < low_1
        let low_1 = q
      end
    else
      if q > low_0
        let low_0 = q
      end
    end
  else
    if dh_$i > vh
      if q < high_1
        let high_1 = q
      end
    else
      if q > high_0
        let high_0 = q
      end
    end
  end
  let count = count + 1
end

if low_0 > -1
  if low_1 < 1
    let th_low_mv = 1000 * (low_0 + low_1) / 2
    echo "th_low_mv = $&th_low_mv"
  end
end
if high_0 > -1
  if high_1 < 1
    let th_high_mv = 1000 * (high_0 + high_1) / 2
    echo "th_high_mv = $&th_high_mv"
    let errors = vector(2)
    let errors[0] = th_high_mv - 100
    let errors[1] = th_low_mv + 100
    let threshold_error_mv = vecmax(abs(errors))
    echo "threshold_error_mv = $&threshold_error_mv"
  end
end
.endc
.end
