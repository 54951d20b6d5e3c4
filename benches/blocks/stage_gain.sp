* =============================================================================
* stage_gain.sp  stage gain, DAC and output offset from six residues
* =============================================================================
.include ../../circuits/bootswitch.sp
.include ../../circuits/mdac.sp
.include ../../circuits/opamp.sp
.include ../../circuits/bias.sp

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd    vdda    0 {vdd}
Vrp    vrefp_s 0 0.8
Rrp    vrefp_s vrefp 50
Vrn    vrefn_s 0 0.4
Rrn    vrefn_s vrefn 50
Vcm    vcm_s   0 0.6
Rcm    vcm_s   vcm 50
Xdrefp vrefp 0 cap_cmim w=52u l=52u
Xdrefn vrefn 0 cap_cmim w=52u l=52u
Xdvcm  vcm   0 cap_cmim w=37u l=37u
Iin    iin     0 10u
Iin2   iin2    0 10u

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* Power-down is released at 100 ns and PRESET ends at 300 ns, where the
* phases start. PHS is high from 0.6 ns to 49.2 ns of each 100 ns cycle and
* PHA from 50.6 ns to 99.1 ns, each early phase falling 0.5 ns ahead.
Vse    phse_in 0 pulse(0 {vdd} 300.5n 0.2n 0.2n 48.0n 100n)
Vs     phs_in  0 pulse(0 {vdd} 300.5n 0.2n 0.2n 48.5n 100n)
Vae    phae_in 0 pulse(0 {vdd} 350.5n 0.2n 0.2n 47.8n 100n)
Va     pha_in  0 pulse(0 {vdd} 350.5n 0.2n 0.2n 48.3n 100n)
XBse   phseb phse_in vdda 0 sg13g2_inv_4
XDse   phse  phseb   vdda 0 sg13g2_inv_4
XBs    phsb  phs_in  vdda 0 sg13g2_inv_4
XDs    phs   phsb    vdda 0 sg13g2_inv_4
XBae   phaeb phae_in vdda 0 sg13g2_inv_4
XDae   phae  phaeb   vdda 0 sg13g2_inv_4
XBa    phab  pha_in  vdda 0 sg13g2_inv_4
XDa    pha   phab    vdda 0 sg13g2_inv_4
Vpd    pd_in   0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Vpre   pre_in  0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
XBpd   pdb     pd_in   vdda 0 sg13g2_inv_2
XDpd   pd      pdb     vdda 0 sg13g2_inv_2
XBpr   presetb pre_in  vdda 0 sg13g2_inv_2
XDpr   preset  presetb vdda 0 sg13g2_inv_2

* -----------------------------------------------------------------------------
* Input and decisions
* -----------------------------------------------------------------------------
* Six levels, two for each DAC state: -0.375 and -0.125 V at D = -1,
* -0.0625 and +0.0625 V at D = 0, +0.125 and +0.375 V at D = +1. Each level
* is applied during the amplification before it is sampled, and DH and DL
* change 1.5 ns after PHS falls.
Vinp src_p 0 pwl(0 0.4125 360n 0.4125 360.2n 0.5375 460n 0.5375 460.2n 0.56875
+ 560n 0.56875 560.2n 0.63125 660n 0.63125 660.2n 0.6625 760n 0.6625 760.2n 0.7875)
Vinn src_n 0 pwl(0 0.7875 360n 0.7875 360.2n 0.6625 460n 0.6625 460.2n 0.63125
+ 560n 0.63125 560.2n 0.56875 660n 0.56875 660.2n 0.5375 760n 0.5375 760.2n 0.4125)
Vdh dh_in 0 pwl(0 0 750.5n 0 750.7n {vdd})
Vdl dl_in 0 pwl(0 0 550.5n 0 550.7n {vdd})
Rinp   src_p inp 200
Rinn   src_n inn 200
XBdh   dhb   dh_in  vdda 0 sg13g2_inv_1
XDdh   dh    dhb    vdda 0 sg13g2_inv_1
XBdl   dlb   dl_in  vdda 0 sg13g2_inv_1
XDdl   dl    dlb    vdda 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Stage without its comparators
* -----------------------------------------------------------------------------
Xbias  vdda 0 iin pd pdb vcmi vcn vcp vbp bias
Xmdac  vdda 0 inp inn sump sumn outp outn vrefp vrefn vcmi
+      phs phsb phse pha phab dh dl mdac
Xamp   vdda 0 sumn sump outp outn vcm phs phsb pha phab preset presetb pdb
+      vcmi vcn vcp vbp opamp

* -----------------------------------------------------------------------------
* Next stage
* -----------------------------------------------------------------------------
* Its MDAC samples on PHA, held at the middle level with its op-amp side on
* VCM. Its top plates reset to a VCMI of its own bias copy, as in the
* converter. On VCM their plain NMOS switches barely conduct at ss, and the
* load then draws current through the whole amplification. Two comparator
* inputs and the route add 30 fF a side.
Xbias2 vdda 0 iin2 pd pdb vcmi2 vcn2 vcp2 vbp2 bias
Xnext  vdda 0 outp outn sump2 sumn2 vcm vcm vrefp vrefn vcmi2
+      pha phab phae phs phsb 0 vdda mdac
Xwop   outp 0 cparasitic c=30f
Xwon   outn 0 cparasitic c=30f

* DC paths for the summing nodes, which float while their top plates are
* open, so that the operating point exists
Rsp    sump  vcmi 1G
Rsn    sumn  vcmi 1G
Rsp2   sump2 vcmi2 1G
Rsn2   sumn2 vcmi2 1G

.tran 0.5n 900n
.option method=gear reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(inn) v(vrefp) v(vrefn) v(sump) v(sumn)
run
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vref = v(vrefp) - v(vrefn)
let vsum = v(sumn) - v(sump)

* Level k is sampled at 348.7 ns + 100 k ns and read 45 ns into the
* amplification that follows.
foreach k 0 1 2 3 4 5
  let ts_$k = 348.7e-9 + $k * 100e-9
  let tm_$k = 395.6e-9 + $k * 100e-9
  meas tran x_$k find vid at=ts_$k
  meas tran r_$k find vod at=tm_$k
  meas tran vr_$k find vref at=tm_$k
  meas tran vs_$k find vsum at=tm_$k
end

* Slope and intercept of each DAC state
let gain_m = (r_1 - r_0) / (x_1 - x_0)
let gain_z = (r_3 - r_2) / (x_3 - x_2)
let gain_p = (r_5 - r_4) / (x_5 - x_4)
let cut_m = r_0 - gain_m * x_0
let cut_z = r_2 - gain_z * x_2
let cut_p = r_4 - gain_p * x_4
let vr = (vr_0 + vr_1 + vr_2 + vr_3 + vr_4 + vr_5) / 6
let gain = (gain_m + gain_z + gain_p) / 3
let gain_error_pct = 100 * (gain / 2 - 1)
let dac_error_pct = 100 * ((cut_m - cut_p) / (2 * vr) - 1)
let offset_mv = 1000 * cut_z
let spread = vector(3)
let spread[0] = gain_m - gain
let spread[1] = gain_z - gain
let spread[2] = gain_p - gain
let gain_spread_pct = 100 * vecmax(abs(spread)) / 2

* Op-amp input offset, from the summing nodes at D = 0
let amp_offset_mv = 1000 * (vs_2 + vs_3) / 2

* Residue error against 2 x - D Vr, as the residue bench reads it, and the
* same with the output offset taken out, since the next stage's redundancy
* absorbs that offset
let errors = vector(6)
let errors[0] = r_0 - (2 * x_0 + vr_0)
let errors[1] = r_1 - (2 * x_1 + vr_1)
let errors[2] = r_2 - 2 * x_2
let errors[3] = r_3 - 2 * x_3
let errors[4] = r_4 - (2 * x_4 - vr_4)
let errors[5] = r_5 - (2 * x_5 - vr_5)
let error_pct_fs = 100 * vecmax(abs(errors)) / 0.8
let shape_pct_fs = 100 * vecmax(abs(errors - cut_z)) / 0.8

echo "gain_error_pct = $&gain_error_pct"
echo "dac_error_pct = $&dac_error_pct"
echo "offset_mv = $&offset_mv"
echo "gain_spread_pct = $&gain_spread_pct"
echo "error_pct_fs = $&error_pct_fs"
echo "shape_pct_fs = $&shape_pct_fs"
echo "amp_offset_mv = $&amp_offset_mv"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
