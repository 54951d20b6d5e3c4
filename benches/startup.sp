viera-pipe startup: stage bias and bias_split from a zero state to 1% of final
* =============================================================================
* startup.sp  bias start-up after power-down release
* =============================================================================

.include ../circuits/opamp.sp
.include ../circuits/bias.sp
.include ../circuits/bias_split.sp

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* Every node starts at 0 V (uic), the rails ramp with PD asserted, and PD
* falls after a short sleep, so that the nodes that sleep does not drive are
* still near zero. PRESET is high for 150 ns after release, as it is until PDS
* falls at 10 MHz.
.param tramp    = 20n
.param trelease = 200n
.param tpreset  = 150n
.param twindow  = 2u
.param tstop    = {trelease + twindow}

* -----------------------------------------------------------------------------
* Supplies, bias current and controls
* -----------------------------------------------------------------------------
Vdda   VDDA 0 pwl(0 0 {tramp} {vdd})
Vbias  VDDB 0 pwl(0 0 {tramp} {vdd})
Vsplit VDDS 0 pwl(0 0 {tramp} {vdd})
Vvcm   vcm_src 0 pwl(0 0 {tramp} 0.6)
Rvcm   vcm_src VCM 50
Vbench bench_rail 0 pwl(0 0 {tramp} {vdd})
Ibias  bench_rail IBIAS 10u

Vpd    pd_src 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 200p} 0)
Rpd    pd_src PD 50
Xpdb   PDB PD VDDA 0 sg13g2_inv_2
* The rest of the macro's PDB load (five more op-amps, the ladder and the
* other stage biases' kick capacitors), about 1 pF of the 1.8 pF that the
* phase generator drives.
Xwpdb  PDB 0 cparasitic c=1p

Vpre   pre_src  0 pwl(0 0 {trelease} 0 {trelease + 200p} {vdd}
+                      {trelease + tpreset} {vdd} {trelease + tpreset + 200p} 0)
Rpre   pre_src  PRESET 200
Vpreb  preb_src 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 200p} 0
+                      {trelease + tpreset} 0 {trelease + tpreset + 200p} {vdd})
Rpreb  preb_src PRESETB 200
Xwpre  PRESET  0 cparasitic c=20f
Xwpreb PRESETB 0 cparasitic c=35f
Vpha   PHA  0 0
Vphab  PHAB 0 pwl(0 0 {tramp} {vdd})
Vphs   PHS  0 0
Vphsb  PHSB 0 pwl(0 0 {tramp} {vdd})

* -----------------------------------------------------------------------------
* Split, stage biases and the op-amp of stage 1
* -----------------------------------------------------------------------------
* Stage 1's bias carries its op-amp. The other five outputs feed their own
* stage biases, so that every split output starts into its real load.
Xsplit VDDS 0 IBIAS PD PDB IB1 IB2 IB3 IB4 IB5 IB6 bias_split
Xbias1 VDDB 0 IB1 PD PDB VCMI VCN VCP VBP bias
Xbias2 VDDA 0 IB2 PD PDB VCMI2 VCN2 VCP2 VBP2 bias
Xbias3 VDDA 0 IB3 PD PDB VCMI3 VCN3 VCP3 VBP3 bias
Xbias4 VDDA 0 IB4 PD PDB VCMI4 VCN4 VCP4 VBP4 bias
Xbias5 VDDA 0 IB5 PD PDB VCMI5 VCN5 VCP5 VBP5 bias
Xbias6 VDDA 0 IB6 PD PDB VCMI6 VCN6 VCP6 VBP6 bias
Xamp   VDDA 0 INP INN OUTP OUTN VCM PHS PHSB PHA PHAB PRESET PRESETB PDB
+      VCMI VCN VCP VBP opamp

* summing nodes (Cs + Cf and the top-plate switch) and outputs (the next
* stage's capacitors), leaking to VSSA
Xcinp  INP  0 cparasitic c=350f
Xcinn  INN  0 cparasitic c=350f
Rinp   INP  0 1g
Rinn   INN  0 1g
Xcoutp OUTP 0 cparasitic c=500f
Xcoutn OUTN 0 cparasitic c=500f
Routp  OUTP 0 1g
Routn  OUTN 0 1g

.tran 0.5n {tstop} 0 1n uic

.control
save v(vbp) v(vcp) v(vcn) v(vcmi) v(ibias) v(xsplit.vg) i(vbias)
run

* -----------------------------------------------------------------------------
* Live state
* -----------------------------------------------------------------------------
* Three 10 uA branches draw on the stage bias rail once it runs, and none in
* the zero-current state, so the mean branch current over the last 100 ns
* tells the two apart.
meas tran bias_rail_a avg i(vbias) from=2.1u to=2.2u
let branch_ua = -bias_rail_a*1e6/3
echo "bias_branch_ua = $&branch_ua"

* -----------------------------------------------------------------------------
* Settling
* -----------------------------------------------------------------------------
* Each line's settling time is the last instant after release at which it is
* more than 1% from its value at the end of the run. The control section
* takes trelease (200 ns) and tstop (2.2 us) as numbers.
let t = time
let last = length(t) - 1
let trelease = 200n
let after = t gt trelease
let line_vbp  = v(vbp)
let line_vcp  = v(vcp)
let line_vcn  = v(vcn)
let line_vcmi = v(vcmi)
let line_vk   = v(ibias)
let line_vg   = v(xsplit.vg)
let settle_us = 0
foreach line vbp vcp vcn vcmi vk vg
  let off = abs(line_{$line}/line_{$line}[last] - 1) gt 0.01
  let line_settle_us = vecmax(off*after*(t - trelease))*1e6
  echo "settle_{$line}_us = $&line_settle_us"
  let final = line_{$line}[last]
  echo "final_{$line}_v = $&final"
  if line_settle_us > settle_us
    let settle_us = line_settle_us
  end
end

* A bias that never starts has no settling time. Its figure is then the
* whole window after release, which fails the row.
if (branch_ua > 8) & (branch_ua < 12)
  echo "bias_settle_us = $&settle_us"
else
  let window_us = (t[last] - trelease)*1e6
  echo "bias_settle_us = $&window_us"
end
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
