* =============================================================================
* model_blocks.sp  block simulations for the converter's model
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The bench drives every phase at 10 MS/s timing. All six stages sample on
* PH1 and amplify on PH2, each from its own source, and each stage's load
* samples on PH2. Cycle j starts as PH1 rises at tfirst + j tper, and the
* edges follow the phase generator's timing bench at tt: the early phase
* falls tlead ahead of its phase, the other phase rises tgap after, and the
* comparator clock rises teb_fall after the early phase falls.
.param tper     = 100n
.param tedge    = 200p
.param tramp    = 20n
.param tpd      = 30n
.param tpreset  = 150n
.param tfirst   = {tpd + tpreset + 2n}
.param tlead    = 0.62n
.param tgap     = 1.22n
.param tlag1    = 0.32n
.param tlag2    = 0.38n
.param teb_fall = 0.14n
.param teb_rise = 0.13n
.param cycles   = 4

* Mid-rail instants within a cycle
.param t1_fall  = {tper / 2 - tgap}
.param t1e_up   = {tlag1}
.param t1e_dn   = {t1_fall - tlead}
.param t2_rise  = {tper / 2}
.param t2_fall  = {tper - tgap}
.param t2e_up   = {t2_rise + tlag2}
.param t2e_dn   = {t2_fall - tlead}

* Threshold search after the last amplification: PH1 rises again at
* tsearch and the top plates open tsearch_open later. Every comparator
* decides at tdecide + n tstep, n = 0 to steps - 1, for thigh. Odd and even
* stages decide together here, unlike in the converter, since a stagger
* doubles the search's cost.
.param tsearch      = {tfirst + cycles * tper}
.param tsearch_open = 10n
.param tstep        = 20n
.param thigh        = 10n
.param tdecide      = {tsearch + 15n}
.param steps        = 8
.param tstop        = {tdecide + steps * tstep}

* -----------------------------------------------------------------------------
* Supplies, references, taps and bias
* -----------------------------------------------------------------------------
* The references reach the stages through the bench's 50 ohm sources, which
* also carry the ladder's current, and the decoupling is the converter's.
Vdda   VDDA     0 pwl(0 0 {tramp} {vdd})
Vrefp  refp_src 0 pwl(0 0 {tramp} 0.8)
Rrefp  refp_src VREFP 50
Vrefn  refn_src 0 pwl(0 0 {tramp} 0.4)
Rrefn  refn_src VREFN 50
Vcm    vcm_src  0 pwl(0 0 {tramp} 0.6)
Rcm    vcm_src  VCM 50
Xdrefp1 VREFP 0 cap_cmim w=26u l=26u
Xdrefp2 VREFP 0 cap_cmim w=26u l=26u
Xdrefp3 VREFP 0 cap_cmim w=26u l=26u
Xdrefp4 VREFP 0 cap_cmim w=26u l=26u
Xdrefn1 VREFN 0 cap_cmim w=26u l=26u
Xdrefn2 VREFN 0 cap_cmim w=26u l=26u
Xdrefn3 VREFN 0 cap_cmim w=26u l=26u
Xdrefn4 VREFN 0 cap_cmim w=26u l=26u
Xdvcm1  VCM   0 cap_cmim w=26u l=26u
Xdvcm2  VCM   0 cap_cmim w=26u l=26u

Xladder VDDA 0 VREFP VREFN PD PDB T50 T55 T60 T65 T70 ladder

* IBIAS comes from the bench's own rail, and each load's bias copy has a
* 10 uA sink of its own that ramps with the rail.
Vbench bench_rail 0 pwl(0 0 {tramp} {vdd})
Ibias  bench_rail IBIAS 10u
Xsplit VDDA 0 IBIAS PD PDB IB1 IB2 IB3 IB4 IB5 IB6 bias_split
Vsink  bench_sink 0 0
Ibl1   IBL1 bench_sink pwl(0 0 {tramp} 10u)
Ibl2   IBL2 bench_sink pwl(0 0 {tramp} 10u)
Ibl3   IBL3 bench_sink pwl(0 0 {tramp} 10u)
Ibl4   IBL4 bench_sink pwl(0 0 {tramp} 10u)
Ibl5   IBL5 bench_sink pwl(0 0 {tramp} 10u)

* -----------------------------------------------------------------------------
* Power-down and preset
* -----------------------------------------------------------------------------
* The macro powers on asleep, PD falls at tpd, and PRESET is high for
* tpreset after it, as the phase generator's wake-up count holds it. The
* complements ride on a copy of the rail ramp.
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

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* Each phase is a train of cycles pulses, and a second source in series adds
* the threshold search. A complement is the rail ramp less its phase. 200 ohm
* stands in for the phase generator's drivers.
Vph1g  ph1_g    0      pulse(0 {vdd} {tfirst - tedge / 2} {tedge} {tedge} {t1_fall - tedge} {tper} {cycles})
Vph1s  ph1_src  ph1_g  pwl(0 0 {tsearch - tedge / 2} 0 {tsearch + tedge / 2} {vdd})
Rph1   ph1_src  PH1 200
Vph1bg ph1b_g   phase_rail pulse(0 {-vdd} {tfirst - tedge / 2} {tedge} {tedge} {t1_fall - tedge} {tper} {cycles})
Vph1bs ph1b_src ph1b_g pwl(0 0 {tsearch - tedge / 2} 0 {tsearch + tedge / 2} {-vdd})
Rph1b  ph1b_src PH1B 200
Vph1eg ph1e_g   0      pulse(0 {vdd} {tfirst + t1e_up - tedge / 2} {tedge} {tedge} {t1e_dn - t1e_up - tedge} {tper} {cycles})
Vph1es ph1e_src ph1e_g pwl(0 0 {tsearch + t1e_up - tedge / 2} 0 {tsearch + t1e_up + tedge / 2} {vdd}
+                          {tsearch + tsearch_open - tedge / 2} {vdd} {tsearch + tsearch_open + tedge / 2} 0)
Rph1e  ph1e_src PH1E 200

Vph2g  ph2_src  0      pulse(0 {vdd} {tfirst + t2_rise - tedge / 2} {tedge} {tedge} {t2_fall - t2_rise - tedge} {tper} {cycles})
Rph2   ph2_src  PH2 200
Vph2bg ph2b_src phase_rail pulse(0 {-vdd} {tfirst + t2_rise - tedge / 2} {tedge} {tedge} {t2_fall - t2_rise - tedge} {tper} {cycles})
Rph2b  ph2b_src PH2B 200
Vph2eg ph2e_src 0      pulse(0 {vdd} {tfirst + t2e_up - tedge / 2} {tedge} {tedge} {t2e_dn - t2e_up - tedge} {tper} {cycles})
Rph2e  ph2e_src PH2E 200
Vph2ebg ph2eb_src phase_rail pulse(0 {-vdd} {tfirst + t2e_up - teb_rise - tedge / 2} {tedge} {tedge}
+                               {t2e_dn + teb_fall - t2e_up + teb_rise - tedge} {tper} {cycles})
Rph2eb ph2eb_src PH2EB 200

* Comparator clocks. Both follow PH1EB, so that every stage decides as PH1E
* falls in amplification, and together in the search. Each is buffered by an
* inv_8, as in the phase generator, and CK1B drives nine comparators like
* PH1EB in the converter: those of stages 1, 3 and 5 and of the flash under
* test. CK2B drives stages 2, 4 and 6.
Vck1g  ck1_g    phase_rail pulse(0 {-vdd} {tfirst + t1e_up - teb_rise - tedge / 2} {tedge} {tedge}
+                               {t1e_dn + teb_fall - t1e_up + teb_rise - tedge} {tper} {cycles})
Vck1r  ck1_r    ck1_g  pwl(0 0 {tsearch + t1e_up - teb_rise - tedge / 2} 0 {tsearch + t1e_up - teb_rise + tedge / 2} {-vdd})
Vck1s  ck1_in   ck1_r  pulse(0 {vdd} {tdecide - tedge / 2} {tedge} {tedge} {thigh - tedge} {tstep} {steps})
XBck1  ck1_b    ck1_in VDDA 0 sg13g2_inv_2
XDck1  CK1B     ck1_b  VDDA 0 sg13g2_inv_8
XBck2  ck2_b    ck1_in VDDA 0 sg13g2_inv_2
XDck2  CK2B     ck2_b  VDDA 0 sg13g2_inv_8
Xwck1  CK1B     0 cparasitic c=40f
Xwck2  CK2B     0 cparasitic c=30f

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* Four inputs: two at D = -1, from which the gain comes, one at D = 0 and
* one at D = +1 (-0.34, -0.18, 0 and +0.26 V). Each lies at least 80 mV from
* the ideal thresholds, and the fit takes any input that the comparators put
* in another state. Each stage takes them in its own order, so that the
* stages load the references in different DAC states. Level j + 1 is applied
* as PH1 rises in cycle j + 1, so that it adds no edge of its own.
.param la = -0.34
.param lb = -0.18
.param lc =  0.0
.param ld =  0.26
.param tl1 = {tfirst + 1 * tper - tedge / 2}
.param tl2 = {tfirst + 2 * tper - tedge / 2}
.param tl3 = {tfirst + 3 * tper - tedge / 2}
.param tl4 = {tfirst + 4 * tper - tedge / 2}

* Each stage's input is 0.6 V plus and minus half of its level and of its
* search offset, through 200 ohm a side. During the search SELL puts the
* input near the DL threshold and SELH near the DH threshold, and each of
* the two accumulators moves the input by the step that its window carries,
* down after a decision of 1 and up after a 0. The accumulators leak through
* 1 Tohm so that an operating point exists.
.subckt stage_drive INP INN LEV SELL SELH WINL WINH DH DL VDDA
Bcmd  cmd  0    V = v(LEV) + v(SELL) * (v(ACCL) - 0.1) + v(SELH) * (v(ACCH) + 0.1)
Bip   ip   0    V = 0.6 + 0.5 * v(cmd)
Bin   in   0    V = 0.6 - 0.5 * v(cmd)
Rip   ip   INP  200
Rin   in   INN  200
Cal   ACCL 0    1p
Ral   ACCL 0    1T
Bal   0    ACCL I = 1p * v(WINL) * (1 - 2 * v(DL) / max(v(VDDA), 0.5))
Cah   ACCH 0    1p
Rah   ACCH 0    1T
Bah   0    ACCH I = 1p * v(WINH) * (1 - 2 * v(DH) / max(v(VDDA), 0.5))
.ends stage_drive

.subckt levels LEV v1=0 v2=0 v3=0 v4=0 t1=0 t2=0 t3=0 t4=0 tedge=0.2n
V1 LEV 0 pwl(0 {v1} {t1} {v1} {t1 + tedge} {v2} {t2} {v2} {t2 + tedge} {v3}
+           {t3} {v3} {t3 + tedge} {v4} {t4} {v4} {t4 + tedge} 0)
.ends levels

Xlev1 LEV1 levels v1={la} v2={lb} v3={lc} v4={ld} t1={tl1} t2={tl2} t3={tl3} t4={tl4} tedge={tedge}
Xlev2 LEV2 levels v1={lb} v2={lc} v3={ld} v4={la} t1={tl1} t2={tl2} t3={tl3} t4={tl4} tedge={tedge}
Xlev3 LEV3 levels v1={lc} v2={ld} v3={la} v4={lb} t1={tl1} t2={tl2} t3={tl3} t4={tl4} tedge={tedge}
Xlev4 LEV4 levels v1={ld} v2={la} v3={lb} v4={lc} t1={tl1} t2={tl2} t3={tl3} t4={tl4} tedge={tedge}
Xlev5 LEV5 levels v1={la} v2={lb} v3={lc} v4={ld} t1={tl1} t2={tl2} t3={tl3} t4={tl4} tedge={tedge}
Xlev6 LEV6 levels v1={lb} v2={lc} v3={ld} v4={la} t1={tl1} t2={tl2} t3={tl3} t4={tl4} tedge={tedge}

* -----------------------------------------------------------------------------
* Threshold search
* -----------------------------------------------------------------------------
* Four decisions find each stage threshold, DL first and then DH, with
* steps of 64, 32 and 16 mV, which reaches 112 mV either side and leaves it
* within a 16 mV bracket. Redundancy absorbs a threshold error, so the
* bracket moves no figure of the model. Each window opens 0.5 ns after the
* comparator clock falls, while the latch holds the decision, and carries
* its step for 2 ns. A window is a smooth pulse of a behavioural source: a
* piecewise-linear one sets four breakpoints, and each breakpoint costs the
* whole deck a run of short steps. A difference of two functions in a
* behavioural source inside a subcircuit evaluates wrongly in this ngspice,
* so each window is written as a sum.
.param tw   = 2n
.param tr   = 0.1n
.param tw0  = {tdecide + thigh + 0.5n}
.param sw   = {1 / tw}
.param tdh  = {tdecide + 4 * tstep - 4n}

.subckt window OUT REF t0=0 tw=2n tr=0.1n a=1
B1 OUT REF V = {a / 2} * (tanh((time - {t0}) / {tr}) + tanh(({t0 + tw} - time) / {tr}))
.ends window

.subckt step_three OUT t0=0 t1=0 t2=0 tw=2n tr=0.1n sw=1 s0=0.128 s1=0.064 s2=0.032
X1 OUT n1 window t0={t0} tw={tw} tr={tr} a={sw * s0}
X2 n1  n2 window t0={t1} tw={tw} tr={tr} a={sw * s1}
X3 n2  0  window t0={t2} tw={tw} tr={tr} a={sw * s2}
.ends step_three

Vsell  SELL 0 pwl(0 0 {tsearch - 1n} 0 {tsearch} 1 {tdh} 1 {tdh + 1n} 0)
Vselh  SELH 0 pwl(0 0 {tdh} 0 {tdh + 1n} 1)
Xwl    WINL step_three t0={tw0} t1={tw0 + tstep} t2={tw0 + 2 * tstep} tw={tw} tr={tr} sw={sw}
+                  s0=0.064 s1=0.032 s2=0.016
Xwh    WINH step_three t0={tw0 + 4 * tstep} t1={tw0 + 5 * tstep} t2={tw0 + 6 * tstep} tw={tw} tr={tr} sw={sw}
+                  s0=0.064 s1=0.032 s2=0.016

Xdrv1 IN1P IN1N LEV1 SELL SELH WINL WINH DH1 DL1 VDDA stage_drive
Xdrv2 IN2P IN2N LEV2 SELL SELH WINL WINH DH2 DL2 VDDA stage_drive
Xdrv3 IN3P IN3N LEV3 SELL SELH WINL WINH DH3 DL3 VDDA stage_drive
Xdrv4 IN4P IN4N LEV4 SELL SELH WINL WINH DH4 DL4 VDDA stage_drive
Xdrv5 IN5P IN5N LEV5 SELL SELH WINL WINH DH5 DL5 VDDA stage_drive
Xdrv6 IN6P IN6N LEV6 SELL SELH WINL WINH DH6 DL6 VDDA stage_drive

.subckt flash_drive INP INN SEL1 SEL2 SEL3 WIN1 WIN2 WIN3 DF1 DF2 DF3 VDDA
Bcmd  cmd  0    V = v(SEL1) * (v(ACC1) - 0.2) + v(SEL2) * v(ACC2) + v(SEL3) * (v(ACC3) + 0.2)
Bip   ip   0    V = 0.6 + 0.5 * v(cmd)
Bin   in   0    V = 0.6 - 0.5 * v(cmd)
Rip   ip   INP  200
Rin   in   INN  200
Ca1   ACC1 0    1p
Ra1   ACC1 0    1T
Ba1   0    ACC1 I = 1p * v(WIN1) * (1 - 2 * v(DF1) / max(v(VDDA), 0.5))
Ca2   ACC2 0    1p
Ra2   ACC2 0    1T
Ba2   0    ACC2 I = 1p * v(WIN2) * (1 - 2 * v(DF2) / max(v(VDDA), 0.5))
Ca3   ACC3 0    1p
Ra3   ACC3 0    1T
Ba3   0    ACC3 I = 1p * v(WIN3) * (1 - 2 * v(DF3) / max(v(VDDA), 0.5))
.ends flash_drive

* The flash under test decides on CK1B in every cycle, so its search starts
* in the residue cycles: the lower threshold takes the decisions of cycles 0
* to 3, the middle one search steps 0 to 3 and the upper one steps 4 to 7.
* The outer ones move by 128, 64 and 32 mV, which reaches 224 mV and leaves a
* 32 mV bracket: at ss_cold one lay over 144 mV outside +-Vr/2 with
* mismatch. The middle one moves by 160, 80 and 40 mV, which reaches 280 mV,
* so that a middle comparator wired to the outer taps is still found. A
* bracket of 40 mV at the flash is 0.1 LSB of the converter at most. In a
* cycle the window opens 10 ns into amplification.
.param tcw0 = {tfirst + 0.5 * tper + 10n}
.param tdf2 = {tsearch - 1n}
.param tdf3 = {tdecide + 4 * tstep - 4n}
Vself1 SELF1 0 pwl(0 1 {tdf2} 1 {tdf2 + 1n} 0)
Vself2 SELF2 0 pwl(0 0 {tdf2} 0 {tdf2 + 1n} 1 {tdf3} 1 {tdf3 + 1n} 0)
Vself3 SELF3 0 pwl(0 0 {tdf3} 0 {tdf3 + 1n} 1)
Xwf1  WINF1 step_three t0={tcw0} t1={tcw0 + tper} t2={tcw0 + 2 * tper} tw={tw} tr={tr} sw={sw}
Xwf2  WINF2 step_three t0={tw0} t1={tw0 + tstep} t2={tw0 + 2 * tstep} tw={tw} tr={tr} sw={sw}
+                      s0=0.160 s1=0.080 s2=0.040
Xwf3  WINF3 step_three t0={tw0 + 4 * tstep} t1={tw0 + 5 * tstep} t2={tw0 + 6 * tstep} tw={tw} tr={tr} sw={sw}
Xdrvf FLP FLN SELF1 SELF2 SELF3 WINF1 WINF2 WINF3 DF1 DF2 DF3 VDDA flash_drive

* -----------------------------------------------------------------------------
* Stages
* -----------------------------------------------------------------------------
* Stage 1 sees the pin wiring of the converter, and the others their route
* from the stage before.
Xs1 VDDA 0 IN1P IN1N R1P R1N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E CK1B PH2 PH2B PD PDB PRESET PRESETB IB1 DH1 DL1 stage
Xs2 VDDA 0 IN2P IN2N R2P R2N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E CK2B PH2 PH2B PD PDB PRESET PRESETB IB2 DH2 DL2 stage
Xs3 VDDA 0 IN3P IN3N R3P R3N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E CK1B PH2 PH2B PD PDB PRESET PRESETB IB3 DH3 DL3 stage
Xs4 VDDA 0 IN4P IN4N R4P R4N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E CK2B PH2 PH2B PD PDB PRESET PRESETB IB4 DH4 DL4 stage
Xs5 VDDA 0 IN5P IN5N R5P R5N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E CK1B PH2 PH2B PD PDB PRESET PRESETB IB5 DH5 DL5 stage
Xs6 VDDA 0 IN6P IN6N R6P R6N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E CK2B PH2 PH2B PD PDB PRESET PRESETB IB6 DH6 DL6 stage

Xwi1p IN1P 0 cparasitic c=30f
Xwi1n IN1N 0 cparasitic c=30f
Xwi2p IN2P 0 cparasitic c=20f
Xwi2n IN2N 0 cparasitic c=20f
Xwi3p IN3P 0 cparasitic c=20f
Xwi3n IN3N 0 cparasitic c=20f
Xwi4p IN4P 0 cparasitic c=20f
Xwi4n IN4N 0 cparasitic c=20f
Xwi5p IN5P 0 cparasitic c=20f
Xwi5n IN5N 0 cparasitic c=20f
Xwi6p IN6P 0 cparasitic c=20f
Xwi6n IN6N 0 cparasitic c=20f

Cdh1 DH1 0 20f
Cdl1 DL1 0 20f
Cdh2 DH2 0 20f
Cdl2 DL2 0 20f
Cdh3 DH3 0 20f
Cdl3 DL3 0 20f
Cdh4 DH4 0 20f
Cdl4 DL4 0 20f
Cdh5 DH5 0 20f
Cdl5 DL5 0 20f
Cdh6 DH6 0 20f
Cdl6 DL6 0 20f

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* Each of stages 1 to 5 drives the sampling network of a next stage, with
* the devices and sizes of mdac. Its top plates reset to the VCMI of a bias
* copy with its own 10 uA. Its flip and middle switches clear its plates
* while the stage under test samples, and its top plates stay on, so it
* starts every sample from the middle DAC state with a zero residue. An mdac
* with nothing to hold its top plates would kick the stage with the charge of
* the sample before. The wiring of the drawn stage's input and plates, from
* its extraction, and 10 fF for its two comparator inputs are added. Stage 6
* drives the flash, as in the converter.
.subckt next_stage VDDA VSSA INP INN VCM VREFP VREFN PHS PHSB PHA PD PDB IIN
Xbias VDDA VSSA IIN PD PDB VCMI VCN VCP VBP bias
XCSP  SUMP BSP  cap_cmim w=10u l=10u
XCFP  SUMP BFP  cap_cmim w=10u l=10u
XCSN  SUMN BSN  cap_cmim w=10u l=10u
XCFN  SUMN BFN  cap_cmim w=10u l=10u
XBIP  VDDA VSSA INP BSP BFP PHS PHSB bootswitch wsw=6u wcb=11u
XBIN  VDDA VSSA INN BSN BFN PHS PHSB bootswitch wsw=6u wcb=11u
XTPP  SUMP PDB  VCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=2
XTPN  SUMN PDB  VCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=2
XFP   BFP  PHA  VCM  VSSA sg13_lv_nmos w=3u l=0.13u ng=4
XFN   BFN  PHA  VCM  VSSA sg13_lv_nmos w=3u l=0.13u ng=4
XSZ   BSP  PHA  BSN  VSSA sg13_lv_nmos w=3u l=0.13u ng=2
XSPP  BSP  VDDA VREFP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XSPN  BSP  VSSA VREFN VSSA sg13_lv_nmos w=6u l=0.13u ng=2
XSNP  BSN  VDDA VREFP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XSNN  BSN  VSSA VREFN VSSA sg13_lv_nmos w=6u l=0.13u ng=2
Xwip  INP  VSSA cparasitic c=81f
Xwin  INN  VSSA cparasitic c=84f
Xwsp  BSP  VSSA cparasitic c=80f
Xwsn  BSN  VSSA cparasitic c=79f
Xwfp  BFP  VSSA cparasitic c=61f
Xwfn  BFN  VSSA cparasitic c=65f
.ends next_stage

Xld1 VDDA 0 R1P R1N VCM VREFP VREFN PH2 PH2B PH1 PD PDB IBL1 next_stage
Xld2 VDDA 0 R2P R2N VCM VREFP VREFN PH2 PH2B PH1 PD PDB IBL2 next_stage
Xld3 VDDA 0 R3P R3N VCM VREFP VREFN PH2 PH2B PH1 PD PDB IBL3 next_stage
Xld4 VDDA 0 R4P R4N VCM VREFP VREFN PH2 PH2B PH1 PD PDB IBL4 next_stage
Xld5 VDDA 0 R5P R5N VCM VREFP VREFN PH2 PH2B PH1 PD PDB IBL5 next_stage
Xfla VDDA 0 R6P R6N VCM T50 T60 T70 PH2 PH2B PH2E PH2EB PD DFA1 DFA2 DFA3 flash

Xwr1p R1P 0 cparasitic c=20f
Xwr1n R1N 0 cparasitic c=20f
Xwr2p R2P 0 cparasitic c=20f
Xwr2n R2N 0 cparasitic c=20f
Xwr3p R3P 0 cparasitic c=20f
Xwr3n R3N 0 cparasitic c=20f
Xwr4p R4P 0 cparasitic c=20f
Xwr4n R4N 0 cparasitic c=20f
Xwr5p R5P 0 cparasitic c=20f
Xwr5n R5N 0 cparasitic c=20f
Xwr6p R6P 0 cparasitic c=20f
Xwr6n R6N 0 cparasitic c=20f
Cdfa1 DFA1 0 20f
Cdfa2 DFA2 0 20f
Cdfa3 DFA3 0 20f

* -----------------------------------------------------------------------------
* Flash under test
* -----------------------------------------------------------------------------
* A second flash on its own input, because stage 6 cannot sweep the first
* one's input slowly. It samples on PH1 and decides on CK1B.
Xflb  VDDA 0 FLP FLN VCM T50 T60 T70 PH1 PH1B PH1E CK1B PD DF1 DF2 DF3 flash
Xwflp FLP 0 cparasitic c=20f
Xwfln FLN 0 cparasitic c=20f
Cdf1  DF1 0 20f
Cdf2  DF2 0 20f
Cdf3  DF3 0 20f

* -----------------------------------------------------------------------------
* Phase generator
* -----------------------------------------------------------------------------
* The converter's own phase generator runs beside the stages on a 10 MHz CLK
* through 50 ohm, loaded as in the converter, so that the model's
* amplification window is simulated rather than typed in. Its phases drive
* nothing else here. Its CLK edges fall on the bench's phase edges, so that
* they add no edges of their own to the run.
Vpgclk pgclk_src 0 pulse(0 {vdd} {tfirst - tper} 200p 200p {0.5 * tper - 200p} {tper})
Rpgclk pgclk_src PGCLK 50
Xpg    VDDA 0 PGCLK PD PGPDB PG1 PG1B PG1E PG1EB PG2 PG2B PG2E PG2EB PGCLKD PGPDS PGPRE PGPREB phasegen
Xwpg1  PG1  0 cparasitic c=300f
Xwpg1e PG1E 0 cparasitic c=300f
Xwpg2  PG2  0 cparasitic c=300f
Xwpg2e PG2E 0 cparasitic c=300f

* -----------------------------------------------------------------------------
* Simulator settings
* -----------------------------------------------------------------------------
.csparam tsearch_cs = {tsearch}
.csparam tdecide_cs = {tdecide}
.csparam tstep_cs   = {tstep}
.csparam thigh_cs   = {thigh}

.save v(VDDA) v(PH1E) v(PH2) v(VREFP) v(VREFN)
+     v(IN1P) v(IN1N) v(R1P) v(R1N) v(DH1) v(DL1)
+     v(IN2P) v(IN2N) v(R2P) v(R2N) v(DH2) v(DL2)
+     v(IN3P) v(IN3N) v(R3P) v(R3N) v(DH3) v(DL3)
+     v(IN4P) v(IN4N) v(R4P) v(R4N) v(DH4) v(DL4)
+     v(IN5P) v(IN5N) v(R5P) v(R5N) v(DH5) v(DL5)
+     v(IN6P) v(IN6N) v(R6P) v(R6N) v(DH6) v(DL6)
+     v(FLP) v(FLN) v(DF1) v(DF2) v(DF3)
+     v(PG1) v(PG1E) v(PG2) v(PG2E)
.tran 1n {tstop} 0 2n uic

.control
set numdgt = 10
option reltol = 1e-3
* The power-on runs at trtol 1, as in the converter decks, because the phase
* generator's flops and the comparators' hold latches resolve while the rail
* ramps and stall the step at trtol 7.
option trtol = 1
stop when time > 45n
run
option trtol = 7
delete all
resume
rusage all
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"

* Gain part
* Each stage's input is read at the sampling instant, and its residue at
* instants after the start of amplification in ns (45 is the reading
* instant of the gains and levels), with its decisions at 45 ns.
meas tran vsup find v(VDDA) at=$&tsearch_cs
let vh = vsup / 2
let vref = v(VREFP) - v(VREFN)
let count = 0
foreach j 0 1 2 3
  let count = count + 1
  meas tran ts_{$j} when v(PH1E)=vh fall=$&count
  meas tran ta_{$j} when v(PH2)=vh rise=$&count
  let at = ta_{$j} + 45e-9
  meas tran vref_{$j} find vref at=at
end
foreach s 1 2 3 4 5 6
  let vid = v(IN{$s}P) - v(IN{$s}N)
  let vod = v(R{$s}P) - v(R{$s}N)
  foreach j 0 1 2 3
    meas tran x_{$s}_{$j} find vid at=ts_{$j}
    foreach t 4 6 8 10 12 15 18 22 26 30 45
      let at = ta_{$j} + $t * 1e-9
      meas tran r_{$s}_{$j}_{$t} find vod at=at
    end
    meas tran dh_{$s}_{$j} find v(DH{$s}) at=at
    meas tran dl_{$s}_{$j} find v(DL{$s}) at=at
  end
end

* Amplification window of the phase generator
* From a phase's rise to the fall of its early phase, which is when the next
* stage samples, in the fourth cycle after PD falls.
meas tran pg1_up when v(PG1)=vh rise=4
meas tran pg1_dn when v(PG1E)=vh fall=4
meas tran pg2_up when v(PG2)=vh rise=4
meas tran pg2_dn when v(PG2E)=vh fall=4
let pg_amp1 = pg1_dn - pg1_up
let pg_amp2 = pg2_dn - pg2_up
echo "pg_amp1 = $&pg_amp1"
echo "pg_amp2 = $&pg_amp2"

* Threshold search
* Each decision's input is read just before its comparator clock rises, and
* its decisions 1 ns before the clock falls. The flash's decisions 0 to 3
* are those of the residue cycles.
foreach s 1 2 3 4 5 6
  let vid = v(IN{$s}P) - v(IN{$s}N)
  let count = 0
  foreach i 0 1 2 3 4 5 6 7
    let at = tdecide_cs + count * tstep_cs - 0.1e-9
    meas tran q_{$s}_{$i} find vid at=at
    let at = at + thigh_cs - 0.9e-9
    meas tran qh_{$s}_{$i} find v(DH{$s}) at=at
    meas tran ql_{$s}_{$i} find v(DL{$s}) at=at
    let count = count + 1
  end
end
let vfl = v(FLP) - v(FLN)
foreach j 0 1 2 3
  meas tran f_{$j} find vfl at=ts_{$j}
  let at = ta_{$j} + 45e-9
  meas tran f1_{$j} find v(DF1) at=at
  meas tran f2_{$j} find v(DF2) at=at
  meas tran f3_{$j} find v(DF3) at=at
end
let count = 0
foreach i 4 5 6 7 8 9 10 11
  let at = tdecide_cs + count * tstep_cs - 0.1e-9
  meas tran f_{$i} find vfl at=at
  let at = at + thigh_cs - 0.9e-9
  meas tran f1_{$i} find v(DF1) at=at
  meas tran f2_{$i} find v(DF2) at=at
  meas tran f3_{$i} find v(DF3) at=at
  let count = count + 1
end
.endc
