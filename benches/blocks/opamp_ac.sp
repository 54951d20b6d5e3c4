* =============================================================================
* opamp_ac.sp  op-amp loop gain, gain and supply current in amplification
* =============================================================================
.include ../../circuits/opamp.sp
.include ../../circuits/bias.sp

.param vod=0 ainj=1 iinj=0 phn=180

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
VDD   VDDA 0 {vdd}
VSOP  VDDA VDDO 0
VSBI  VDDA VDDB 0
VCM   VCM  0 0.6
VNX   VNX  0 0.35
VPD   PD   0 0
VPDB  PDB  0 {vdd}
VPHA  PHA  0 {vdd}
VPHAB PHAB 0 0
VPRE  PRESET  0 0
VPREB PRESETB 0 {vdd}
IIN   IIN  0 10u
XBIAS VDDB 0 IIN PD PDB VCMI VCN VCP VBP bias

* The bias block also has a zero-current solution, and gmin stepping can land
* on it (VBP above the rail). These guesses start the operating point near the
* live one.
.nodeset v(vbp)=0.7 v(vcp)=0.55 v(vcn)=0.55 v(vcmi)=0.33

* -----------------------------------------------------------------------------
* Loop in amplification
* -----------------------------------------------------------------------------
* Each copy holds one op-amp core and CMFB with the loop broken between the
* cascode drains (DP, DN) and everything they drive, so both common-mode paths
* are cut. OUTER has the Cs bottom plates on 1 kohm to 0.6 V, MIDDLE has them
* shorted through 1 kohm and floating. The 1e9 H inductors only set the
* operating point: the inputs at VCMI (differential servo to vod) and the load
* gates where the switched-capacitor CMFB settles, VBP plus the output
* common-mode error. Both servos are clamped to keep the operating point away
* from false solutions with the outputs at a rail.

.subckt side OUT SUM BS VDDA VNX
XRF   OUT  FB   0 rppd w=2u l=6.6u b=0                    ; flip switch, 1 kohm
XCF   SUM  FB   cap_cmim w=10u l=10u                         ; Cf
XCS   SUM  BS   cap_cmim w=10u l=10u                         ; Cs
XBF   FB   0    cparasitic c=7.5f
XBS   BS   0    cparasitic c=7.5f
XTS   SUM  0    cparasitic c=5f                              ; reset switch and wiring
XRN   OUT  NX   0 rppd w=2u l=2.5u b=0                         ; next stage input switch, 400 ohm
XCN   VNX  NX   cap_cmim w=14.14u l=14.14u                   ; next stage Cs + Cf
XBN   NX   0    cparasitic c=15f
XCMP  OUT  0    cparasitic c=10f                             ; two comparator inputs
XWIR  OUT  0    cparasitic c=30f
.ends side

.subckt loop DP DN OUTP OUTN SUMP SUMN BSP BSN VDDA VDDO VSSA
+ VCM VNX VCMI VCN VCP VBP PHA PHAB PRESET PRESETB PDB
XCORE VDDO VSSA SUMN SUMP DP DN LG PRESET PDB VCMI VCN VCP VBP opamp_core
XCMFB VDDA VSSA OUTP OUTN LG VCM VBP PHA PHAB PRESET PRESETB opamp_cmfb
XSP   OUTP SUMP BSP VDDA VNX side
XSN   OUTN SUMN BSN VDDA VNX side
VIP   OUTP DP dc 0 ac {ainj}
VIN   OUTN DN dc 0 ac {ainj} {phn}
IIP   0 OUTP dc 0 ac {iinj}
IIN   0 OUTN dc 0 ac {iinj} {phn}
BSP   NSP 0 v={v(VCMI) + min(max(0.5*(v(OUTP)-v(OUTN)-vod), -0.05), 0.05)}
BSN   NSN 0 v={v(VCMI) - min(max(0.5*(v(OUTP)-v(OUTN)-vod), -0.05), 0.05)}
LSP   NSP SUMP 1e9
LSN   NSN SUMN 1e9
BLG   NLG 0 v={v(VBP) + min(max(0.5*(v(OUTP)+v(OUTN)) - v(VCM), -0.2), 0.2)}
LLG   NLG LG 1e9
.ends loop

XO DPO DNO OUTPO OUTNO SUMPO SUMNO BSPO BSNO VDDA VDDO 0 VCM VNX VCMI VCN VCP VBP
+ PHA PHAB PRESET PRESETB PDB loop
RBPO  BSPO VCMO 1k
RBNO  BSNO VCMO 1k
VCMO  VCMO 0 0.6

XM DPM DNM OUTPM OUTNM SUMPM SUMNM BSPM BSNM VDDA VDDM 0 VCM VNX VCMI VCN VCP VBP
+ PHA PHAB PRESET PRESETB PDB loop
VSOM  VDDA VDDM 0
RMID  BSPM BSNM 1k
LMID  BSPM VCMO 1e9

.control
save all
op
let idd_ua = i(vsop)*1e6
let bias_idd_ua = i(vsbi)*1e6

* ac1, ac2: differential voltage and current injection
ac dec 40 1k 10g
alterparam ainj=0
alterparam iinj=1
reset
ac dec 40 1k 10g

* ac3, ac4: common mode
alterparam phn=0
alterparam ainj=1
alterparam iinj=0
reset
ac dec 40 1k 10g
alterparam ainj=0
alterparam iinj=1
reset
ac dec 40 1k 10g

* ac5: differential gain with the outputs at 0.8 V and 0.4 V
alterparam phn=180
alterparam ainj=1
alterparam iinj=0
alterparam vod=0.4
reset
* the operating point of ac5, to show that the outputs sit near 0.8 V and 0.4 V
op
echo "swing_outp_v = $&v(outpo)"
echo "swing_outn_v = $&v(outno)"
ac dec 40 1k 10g
let a0_swing_db = db((v(dpo)-v(dno))/(v(sumno)-v(sumpo)))[0]

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
setplot ac2
let tvo = -(ac1.v(dpo)-ac1.v(dno))/(ac1.v(outpo)-ac1.v(outno))
let tio = (i(v.xo.vip)-i(v.xo.vin))/(2-(i(v.xo.vip)-i(v.xo.vin)))
let tdo = (tvo*tio-1)/(tvo+tio+2)
let tvm = -(ac1.v(dpm)-ac1.v(dnm))/(ac1.v(outpm)-ac1.v(outnm))
let tim = (i(v.xm.vip)-i(v.xm.vin))/(2-(i(v.xm.vip)-i(v.xm.vin)))
let tdm = (tvm*tim-1)/(tvm+tim+2)
let ad = (ac1.v(dpo)-ac1.v(dno))/(ac1.v(sumno)-ac1.v(sumpo))
let a0_db = db(ad)[0]
let tdo_db = db(tdo)
let tdo_ph = 180/pi*cph(tdo)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let ad_db = db(ad)
meas ac ugf_outer when tdo_db=0
meas ac ugf_middle when tdm_db=0
meas ac ph_outer find tdo_ph when tdo_db=0
meas ac ph_middle find tdm_ph when tdm_db=0
let beta_gbw_mhz = min(ugf_outer, ugf_middle)/1e6
let phase_margin_deg = min(180+ph_outer, 180+ph_middle)
* beta from the loop gain and the op-amp gain at 1 kHz, GBW from beta
let beta = mag(tdo[0])/mag(ad[0])
let gbw_mhz = beta_gbw_mhz/beta

setplot ac4
let tvo = -(ac3.v(dpo)+ac3.v(dno))/(ac3.v(outpo)+ac3.v(outno))
let tio = (i(v.xo.vip)+i(v.xo.vin))/(2-(i(v.xo.vip)+i(v.xo.vin)))
let tco = (tvo*tio-1)/(tvo+tio+2)
let tvm = -(ac3.v(dpm)+ac3.v(dnm))/(ac3.v(outpm)+ac3.v(outnm))
let tim = (i(v.xm.vip)+i(v.xm.vin))/(2-(i(v.xm.vip)+i(v.xm.vin)))
let tcm = (tvm*tim-1)/(tvm+tim+2)
let tco_db = db(tco)
let tco_ph = 180/pi*cph(tco)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_ugf_outer when tco_db=0
meas ac cm_ugf_middle when tcm_db=0
meas ac cm_ph_outer find tco_ph when tco_db=0
meas ac cm_ph_middle find tcm_ph when tcm_db=0
let cm_pm_outer = 180+cm_ph_outer
let cm_pm_middle = 180+cm_ph_middle
let cm_phase_margin_deg = min(cm_pm_outer, cm_pm_middle)
let cm_ugf_mhz = max(cm_ugf_outer, cm_ugf_middle)/1e6

echo "a0_db = $&ac2.a0_db"
echo "a0_swing_db = $&ac5.a0_swing_db"
echo "beta = $&ac2.beta"
echo "gbw_mhz = $&ac2.gbw_mhz"
echo "beta_gbw_mhz = $&ac2.beta_gbw_mhz"
echo "phase_margin_deg = $&ac2.phase_margin_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_pm_outer_deg = $&cm_pm_outer"
echo "cm_pm_middle_deg = $&cm_pm_middle"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "idd_ua = $&op1.idd_ua"
echo "bias_idd_ua = $&op1.bias_idd_ua"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
