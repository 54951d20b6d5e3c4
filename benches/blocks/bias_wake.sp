* =============================================================================
* bias_wake.sp  bias wake time after PD falls, and sleep current
* =============================================================================
.include ../../circuits/opamp.sp
.include ../../circuits/bias.sp
.include ../../circuits/bias_split.sp

.param tpd=2u tpre=150n
* the analysis below takes tpd = 2 us and tpre = 150 ns as numbers

* -----------------------------------------------------------------------------
* Supplies, reference current and controls
* -----------------------------------------------------------------------------
VDD   VDDA 0 {vdd}
VSOP  VDDA VDDO 0
VSBI  VDDA VDDB 0
VSSP  VDDA VDDS 0
VREF  VDDR 0 {vdd}
IREF  VDDR IBIAS 10u
VCM   VCM  0 0.6

* PD falls at tpd, PRESET follows PDB for tpre, phases stay low
VPD   PDS  0 pulse({vdd} 0 {tpd} 200p 200p 1 2)
VPDB  PDBS 0 pulse(0 {vdd} {tpd} 200p 200p 1 2)
VPR   PRS  0 pulse(0 {vdd} {tpd} 200p 200p {tpre} 2)
VPRB  PRBS 0 pulse({vdd} 0 {tpd} 200p 200p {tpre} 2)
RPD   PDS  PD   200
RPDB  PDBS PDB  200
RPR   PRS  PRESET 200
RPRB  PRBS PRESETB 200
VPHA  PHA  0 0
VPHAB PHAB 0 {vdd}
VPHS  PHS  0 0
VPHSB PHSB 0 {vdd}
CPD   PD   0 300f
CPDB  PDB  0 300f
CPR   PRESET 0 300f
CPRB  PRESETB 0 300f

* -----------------------------------------------------------------------------
* Devices under test
* -----------------------------------------------------------------------------
* One stage (bias and op-amp) on OUT1, the other five outputs on 0.6 V.
XSPL  VDDS 0 IBIAS PD PDB IIN O2 O3 O4 O5 O6 bias_split
VO2   O2 0 0.6
VO3   O3 0 0.6
VO4   O4 0 0.6
VO5   O5 0 0.6
VO6   O6 0 0.6
XBIAS VDDB 0 IIN PD PDB VCMI VCN VCP VBP bias
XOPA  VDDO 0 INP INN OUTP OUTN VCM PHS PHSB PHA PHAB PRESET PRESETB PDB
+ VCMI VCN VCP VBP opamp

* summing nodes and outputs with their capacitance, leaking to VSSA
CINP  INP  0 350f
CINN  INN  0 350f
RINP  INP  0 1g
RINN  INN  0 1g
COUP  OUTP 0 500f
COUN  OUTN 0 500f
ROUP  OUTP 0 1g
ROUN  OUTN 0 1g

.control
save v(vbp) v(vcp) v(vcn) v(vcmi) v(xopa.lg) v(outp) v(outn) i(vsop) i(vsbi) i(vssp) i(vo2)
tran 0.5n 3.2u

* sleep current, last half of the sleep interval
meas tran sleep_opamp_a  avg i(vsop) from=1u to=1.9u
meas tran sleep_bias_a   avg i(vsbi) from=1u to=1.9u
meas tran sleep_split_a  avg i(vssp) from=1u to=1.9u
let sleep_opamp_na = sleep_opamp_a*1e9
let sleep_bias_na  = sleep_bias_a*1e9
let sleep_split_na = sleep_split_a*1e9
let sleep_stage_na = sleep_opamp_na + sleep_bias_na
let sleep_total_na = sleep_stage_na + sleep_split_na

* active current at the end
meas tran act_opamp_a avg i(vsop) from=3.0u to=3.2u
meas tran act_bias_a  avg i(vsbi) from=3.0u to=3.2u
meas tran split_out_a avg i(vo2)  from=3.0u to=3.2u
let idd_opamp_ua = act_opamp_a*1e6
let idd_bias_ua  = act_bias_a*1e6
let split_out_ua = -split_out_a*1e6

* wake: last time each output is more than 1% from its final value while
* PRESET is still high, then the largest error after PRESET falls, when the
* input preset switches of the op-amp let go of VCMI
let t = time
let last = length(t) - 1
let after = (t gt 2u) * (t lt 2.149u)
let late = t gt 2.149u
let ebp = abs(v(vbp)/v(vbp)[last] - 1) gt 0.01
let ecp = abs(v(vcp)/v(vcp)[last] - 1) gt 0.01
let ecn = abs(v(vcn)/v(vcn)[last] - 1) gt 0.01
let ecm = abs(v(vcmi)/v(vcmi)[last] - 1) gt 0.01
let vlg = v(xopa.lg)
let elg = abs(vlg/vlg[last] - 1) gt 0.01
let wake_vbp_ns  = (vecmax(ebp*after*t) - 2u)*1e9
let wake_vcp_ns  = (vecmax(ecp*after*t) - 2u)*1e9
let wake_vcn_ns  = (vecmax(ecn*after*t) - 2u)*1e9
let wake_vcmi_ns = (vecmax(ecm*after*t) - 2u)*1e9
let wake_lg_ns   = (vecmax(elg*after*t) - 2u)*1e9
let wake_ns = max(max(wake_vbp_ns, wake_vcp_ns), max(wake_vcn_ns, wake_vcmi_ns))
let release_vcmi_pct = vecmax(abs(v(vcmi)/v(vcmi)[last] - 1)*late)*100
let release_vcn_pct  = vecmax(abs(v(vcn)/v(vcn)[last] - 1)*late)*100
let release_vbp_pct  = vecmax(abs(v(vbp)/v(vbp)[last] - 1)*late)*100

print sleep_opamp_na sleep_bias_na sleep_split_na sleep_stage_na sleep_total_na
print idd_opamp_ua idd_bias_ua split_out_ua
print wake_vbp_ns wake_vcp_ns wake_vcn_ns wake_vcmi_ns wake_lg_ns wake_ns
print release_vcmi_pct release_vcn_pct release_vbp_pct
print v(vbp)[last] v(vcp)[last] v(vcn)[last] v(vcmi)[last] v(outp)[last] v(outn)[last]
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
