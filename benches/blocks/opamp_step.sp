* =============================================================================
* opamp_step.sp  closed-loop settling of a 0.4 V differential step
* =============================================================================
.include ../../circuits/opamp.sp
.include ../../circuits/bias.sp

.param tpre=20n tstep=100n tend=400n

* -----------------------------------------------------------------------------
* Supplies, bias and controls
* -----------------------------------------------------------------------------
VDD   VDDA 0 {vdd}
VSOP  VDDA VDDO 0
VCM   VCM  0 0.6
VNX   VNX  0 0.35
VPD   PD   0 0
VPDB  PDB  0 {vdd}
VPHA  PHA  0 {vdd}
VPHAB PHAB 0 0
VPHS  PHS  0 0
VPHSB PHSB 0 {vdd}
IIN   IIN  0 10u
XBIAS VDDA 0 IIN PD PDB VCMI VCN VCP VBP bias

* The bias block also has a zero-current solution, and gmin stepping can land
* on it (VBP above the rail). These guesses start the operating point near the
* live one.
.nodeset v(vbp)=0.7 v(vcp)=0.55 v(vcn)=0.55 v(vcmi)=0.33

* PRESET holds the outputs at VCM and the summing nodes at VCMI until tpre,
* which gives a defined operating point with every capacitor charged.
VPRS  PRS  0 pulse({vdd} 0 {tpre} 200p 200p 1 2)
VPRBS PRBS 0 pulse(0 {vdd} {tpre} 200p 200p 1 2)
RPR   PRS  PRESET  200
RPRB  PRBS PRESETB 200
CPR   PRESET  0 50f
CPRB  PRESETB 0 50f

* -----------------------------------------------------------------------------
* Op-amp in amplification
* -----------------------------------------------------------------------------
* Flip-around feedback as in opamp_ac: Cf through the 1 kohm flip switch, Cs
* to the DAC level, and the next stage, comparators and wiring on each output.
* The Cs bottom plates step by 0.2 V in opposite directions at tstep, so the
* output steps from 0 to 0.4 V differential (0.8 V and 0.4 V per side).

.subckt side OUT SUM BS VNX
XRF   OUT  FB   0 rppd w=2u l=6.6u b=0                     ; flip switch, 1 kohm
XCF   SUM  FB   cap_cmim w=10u l=10u                         ; Cf
XCS   SUM  BS   cap_cmim w=10u l=10u                         ; Cs
XBF   FB   0    cparasitic c=7.5f
XBS   BS   0    cparasitic c=7.5f
XTS   SUM  0    cparasitic c=5f                              ; reset switch and wiring
XRN   OUT  NX   0 rppd w=2u l=2.5u b=0                       ; next stage input switch, 400 ohm
XCN   VNX  NX   cap_cmim w=14.14u l=14.14u                   ; next stage Cs + Cf
XBN   NX   0    cparasitic c=15f
XCMP  OUT  0    cparasitic c=10f                             ; two comparator inputs
XWIR  OUT  0    cparasitic c=30f
.ends side

XAMP  VDDO 0 SUMN SUMP OUTP OUTN VCM PHS PHSB PHA PHAB PRESET PRESETB PDB
+ VCMI VCN VCP VBP opamp
XSP   OUTP SUMP BSP VNX side
XSN   OUTN SUMN BSN VNX side

* DAC levels through 1 kohm, 200 ps edges
VDP   DACP 0 pulse(0.6 0.4 {tstep} 200p 200p 1 2)
VDN   DACN 0 pulse(0.6 0.8 {tstep} 200p 200p 1 2)
RDP   DACP BSP 1k
RDN   DACN BSN 1k

.control
save v(outp) v(outn) i(vsop)
tran 10p 400n

let vod = v(outp) - v(outn)
meas tran vod_start find vod at=95n
meas tran vod_final find vod at=395n
let tol = 0.0015*abs(vod_final)
let err = abs(vod - vod_final)
meas tran t_last when err=tol cross=last
meas tran vod_40ns find vod at=140n
meas tran vod_200ns find vod at=200n
let err_40ns_pct = 100*abs(vod_40ns - vod_final)/abs(vod_final)
let drift_mv = 1e3*(vod_final - vod_200ns)
let settle_ns = (t_last - 100n)*1e9
let step_v = vod_final - vod_start
let vcm_final = 0.5*(v(outp) + v(outn))
meas tran out_cm find vcm_final at=395n
meas tran idd_a avg i(vsop) from=300n to=395n
let idd_ua = idd_a*1e6
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
echo "err_40ns_pct = $&err_40ns_pct"
echo "drift_mv = $&drift_mv"
echo "out_cm = $&out_cm"
echo "idd_ua = $&idd_ua"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
