* =============================================================================
* stage_pair.sp  drawn stage 1 and 2 with bench-driven phases
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The deck sets first_clock and levels. Level n is applied while the stage
* amplifies the level before it and is sampled at the PH1E fall after rising
* CLK edge first_clock + n. CLK is a bench reference for the measure only and
* drives no stage pin.
.param fclk        = 10e6
.param tclk0       = 50n
.param tramp       = 20n
.param tpd_release = 100n
.param tpreset     = 151n
.param first_phase = 3
.param tstop       = {tclk0 + (first_clock + levels + 1) / fclk}

* Phase edges at mid-rail, from the phase generator's timing bench at tt:
* early phase falls tlead ahead of its phase, the next phase rises tgap after,
* the early phase rises tlag after its phase, and the early complement
* rises teb_fall after its early phase falls and falls teb_rise before it
* rises. tclk_phase, the delay of the clock gate and request logic, is an
* estimate and only shifts every phase against CLK.
.param tedge      = 200p
.param tclk_phase = 0.5n
.param tlead      = 0.62n
.param tgap       = 1.22n
.param tlag1      = 0.32n
.param tlag2      = 0.38n
.param teb_fall   = 0.14n
.param teb_rise   = 0.13n
.param tper       = {1 / fclk}
.param thalf      = {0.5 / fclk}

* Mid-rail instants in the first active period, from its rising CLK edge
.param tstart  = {tclk0 + first_phase / fclk}
.param t1_rise = {tstart + tclk_phase + tlead + tgap}
.param t1_fall = {tstart + thalf + tclk_phase + tlead}
.param t1e_up  = {t1_rise + tlag1}
.param t1e_dn  = {tstart + thalf + tclk_phase}
.param t2_rise = {tstart + thalf + tclk_phase + tlead + tgap}
.param t2_fall = {tstart + tper + tclk_phase + tlead}
.param t2e_up  = {t2_rise + tlag2}
.param t2e_dn  = {tstart + tper + tclk_phase}

* -----------------------------------------------------------------------------
* Rail, references, taps and common mode
* -----------------------------------------------------------------------------
* The capacitors below are plain bench elements on the bench side of each
* pin. They stand in for the converter's reference, common-mode and tap
* decoupling, which belong to blocks that are not drawn yet.
Vdda   VDDA     0 pwl(0 0 {tramp} {vdd})
Vrefp  refp_src 0 pwl(0 0 {tramp} 0.8)
Rrefp  refp_src VREFP 50
Crefp  VREFP    0 4p
Vrefn  refn_src 0 pwl(0 0 {tramp} 0.4)
Rrefn  refn_src VREFN 50
Crefn  VREFN    0 4p
Vcm    vcm_src  0 pwl(0 0 {tramp} 0.6)
Rcm    vcm_src  VCM 50
Ccm    VCM      0 2p

* Ladder taps through the string's Thevenin resistance (2.5 kohm segments)
Vt65   t65_src  0 pwl(0 0 {tramp} 0.65)
Rt65   t65_src  T65 4.7k
Ct65   T65      0 1.6p
Vt55   t55_src  0 pwl(0 0 {tramp} 0.55)
Rt55   t55_src  T55 4.7k
Ct55   T55      0 1.6p

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* The stage's IBIAS pin is the foot of its PMOS bias branch, so the bench
* pulls 10 uA out of it into its own sink rail, as the converter's bias
* splitter does. The current ramps with the rail to keep the pin off the
* substrate at power-on.
Vsink  bench_sink 0 0
Ibias1 IB1 bench_sink pwl(0 0 {tramp} 10u)
Ibias2 IB2 bench_sink pwl(0 0 {tramp} 10u)

* -----------------------------------------------------------------------------
* Power-down and preset
* -----------------------------------------------------------------------------
* PD falls at tpd_release, and PRESET is high for tpreset after it, as long
* as the phase generator's wake-up count holds it. The complements ride on
* a copy of the rail ramp.
.param tpre_on  = {tpd_release + 0.5n}
.param tpre_off = {tpd_release + tpreset}
Vpd    pd_src 0 pwl(0 0 {tramp} {vdd} {tpd_release} {vdd} {tpd_release + tedge} 0)
Rpd    pd_src PD 200
Vpdb   pdb_src 0 pwl(0 0 {tpd_release} 0 {tpd_release + tedge} {vdd})
Rpdb   pdb_src PDB 200
Vpre   pre_src 0 pwl(0 0 {tpre_on} 0 {tpre_on + tedge} {vdd} {tpre_off} {vdd} {tpre_off + tedge} 0)
Rpre   pre_src PRESET 200
Vpreb  preb_src 0 pwl(0 0 {tramp} {vdd} {tpre_on} {vdd} {tpre_on + tedge} 0
+                     {tpre_off} 0 {tpre_off + tedge} {vdd})
Rpreb  preb_src PRESETB 200

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* Each phase is a pulse from first_phase on. A complement is the rail ramp
* less the pulse, so it is high through power-on and sleep. 200 ohm stands
* in for the phase generator's drivers.
Vclk   CLK 0 pulse(0 {vdd} {tclk0 - tedge / 2} {tedge} {tedge} {thalf - tedge} {tper})

Vhigh  phase_rail 0 pwl(0 0 {tramp} {vdd})

Vph1   ph1_src 0 pulse(0 {vdd} {t1_rise - tedge / 2} {tedge} {tedge} {t1_fall - t1_rise - tedge} {tper})
Rph1   ph1_src PH1 200
Vph1b  ph1b_src phase_rail pulse(0 {-vdd} {t1_rise - tedge / 2} {tedge} {tedge} {t1_fall - t1_rise - tedge} {tper})
Rph1b  ph1b_src PH1B 200
Vph1e  ph1e_src 0 pulse(0 {vdd} {t1e_up - tedge / 2} {tedge} {tedge} {t1e_dn - t1e_up - tedge} {tper})
Rph1e  ph1e_src PH1E 200
Vph1eb ph1eb_src phase_rail pulse(0 {-vdd} {t1e_up - teb_rise - tedge / 2} {tedge} {tedge}
+                                 {t1e_dn + teb_fall - t1e_up + teb_rise - tedge} {tper})
Rph1eb ph1eb_src PH1EB 200

Vph2   ph2_src 0 pulse(0 {vdd} {t2_rise - tedge / 2} {tedge} {tedge} {t2_fall - t2_rise - tedge} {tper})
Rph2   ph2_src PH2 200
Vph2b  ph2b_src phase_rail pulse(0 {-vdd} {t2_rise - tedge / 2} {tedge} {tedge} {t2_fall - t2_rise - tedge} {tper})
Rph2b  ph2b_src PH2B 200
Vph2e  ph2e_src 0 pulse(0 {vdd} {t2e_up - tedge / 2} {tedge} {tedge} {t2e_dn - t2e_up - tedge} {tper})
Rph2e  ph2e_src PH2E 200
Vph2eb ph2eb_src phase_rail pulse(0 {-vdd} {t2e_up - teb_rise - tedge / 2} {tedge} {tedge}
+                                 {t2e_dn + teb_fall - t2e_up + teb_rise - tedge} {tper})
Rph2eb ph2eb_src PH2EB 200

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
* The deck's source vin holds one level a clock period from t0 on.
.param t0 = {tclk0 + (first_clock + 0.75) / fclk}
.param tp = {1 / fclk}
Binp   inp_src 0 V = 0.6 + 0.5 * v(vin)
Binn   inn_src 0 V = 0.6 - 0.5 * v(vin)
Rinp   inp_src VINP 200
Rinn   inn_src VINN 200

* -----------------------------------------------------------------------------
* Stage under test and stage 2 as its load
* -----------------------------------------------------------------------------
Xs1 VDDA 0 VINP VINN R1P R1N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E PH1EB PH2 PH2B PD PDB PRESET PRESETB IB1 DH1 DL1 stage
Xs2 VDDA 0 R1P R1N R2P R2N VREFP VREFN VCM T65 T55
+   PH2 PH2B PH2E PH2EB PH1 PH1B PD PDB PRESET PRESETB IB2 DH2 DL2 stage

* Loads
* The route from stage 1 to stage 2 is not drawn, so its estimate stays
* here as plain capacitance. The decisions see the logic's input.
Cr1p R1P 0 20f
Cr1n R1N 0 20f
Cdh1 DH1 0 20f
Cdl1 DL1 0 20f
Cdh2 DH2 0 20f
Cdl2 DL2 0 20f
