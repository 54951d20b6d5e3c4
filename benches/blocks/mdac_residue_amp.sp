* =============================================================================
* mdac_residue_amp.sp  residue of the MDAC around the op-amp and bias
* =============================================================================
.include ../../circuits/bootswitch.sp
.include ../../circuits/mdac.sp
.include ../../circuits/opamp.sp
.include ../../circuits/bias.sp

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd    vdda  0   {vdd}
Vrp    vrefp_s 0 0.8
Rrp    vrefp_s vrefp 10
Vrn    vrefn_s 0 0.4
Rrn    vrefn_s vrefn 10
Vcm    vcm   0   0.6
Iin    iin   0   10u

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* Power-down is released at 100 ns and PRESET ends at 300 ns, where the
* phases start.  PHS is then high from 0.6 ns to 49.2 ns of each 100 ns
* cycle, PHSE falls 0.5 ns earlier, and PHA is high from 50.6 ns to 99.1 ns.
Vse    phse_in 0 pulse(0 {vdd} 300.5n 0.2n 0.2n 48.0n 100n)
Vs     phs_in  0 pulse(0 {vdd} 300.5n 0.2n 0.2n 48.5n 100n)
Va     pha_in  0 pulse(0 {vdd} 350.5n 0.2n 0.2n 48.3n 100n)
XBse   phseb phse_in vdda 0 sg13g2_inv_4
XDse   phse  phseb   vdda 0 sg13g2_inv_4
XBs    phsb  phs_in  vdda 0 sg13g2_inv_4
XDs    phs   phsb    vdda 0 sg13g2_inv_4
XBa    phab  pha_in  vdda 0 sg13g2_inv_4
XDa    pha   phab    vdda 0 sg13g2_inv_4
Vpd    pd_in   0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Vpre   pre_in  0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
XBpd   pdb   pd_in   vdda 0 sg13g2_inv_2
XDpd   pd    pdb     vdda 0 sg13g2_inv_2
XBpr   presetb pre_in vdda 0 sg13g2_inv_2
XDpr   preset  presetb vdda 0 sg13g2_inv_2

* -----------------------------------------------------------------------------
* Input and decisions
* -----------------------------------------------------------------------------
* The input steps during the previous amplification.  DH and DL take their
* new values 2 ns and 2.5 ns after PHS falls, after PHA has risen, so the DAC
* first sees the previous decision and then an intermediate code.
Vinp src_p 0 pwl(0 0.7750 360.000n 0.7750 360.200n 0.6750 460.000n 0.6750 460.200n 0.6250 
+ 560.000n 0.6250 560.200n 0.5750 660.000n 0.5750 660.200n 0.5250 760.000n 0.5250 
+ 760.200n 0.4250 860.000n 0.4250 860.200n 0.7250 960.000n 0.7250 960.200n 0.4750)
Vinn src_n 0 pwl(0 0.4250 360.000n 0.4250 360.200n 0.5250 460.000n 0.5250 460.200n 0.5750 
+ 560.000n 0.5750 560.200n 0.6250 660.000n 0.6250 660.200n 0.6750 760.000n 0.6750 
+ 760.200n 0.7750 860.000n 0.7750 860.200n 0.4750 960.000n 0.4750 960.200n 0.7250)
Vdh dh_in 0 pwl(0 0 351.200n 0 351.400n {vdd} 451.200n {vdd} 451.400n {vdd} 551.200n {vdd} 
+ 551.400n 0 651.200n 0 651.400n 0 751.200n 0 751.400n 0 851.200n 0 851.400n 0 951.200n 0 
+ 951.400n {vdd} 1051.200n {vdd} 1051.400n 0)
Vdl dl_in 0 pwl(0 0 351.700n 0 351.900n {vdd} 451.700n {vdd} 451.900n {vdd} 551.700n {vdd} 
+ 551.900n {vdd} 651.700n {vdd} 651.900n {vdd} 751.700n {vdd} 751.900n 0 851.700n 0 
+ 851.900n 0 951.700n 0 951.900n {vdd} 1051.700n {vdd} 1051.900n 0)
Rinp   src_p inp 100
Rinn   src_n inn 100
XBdh   dhb   dh_in  vdda 0 sg13g2_inv_1
XDdh   dh    dhb    vdda 0 sg13g2_inv_1
XBdl   dlb   dl_in  vdda 0 sg13g2_inv_1
XDdl   dl    dlb    vdda 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
Xdut   vdda 0 inp inn sump sumn outp outn vrefp vrefn vcmi
+      phs phsb phse pha phab dh dl mdac

* -----------------------------------------------------------------------------
* Op-amp and bias
* -----------------------------------------------------------------------------
Xbias  vdda 0 iin pd pdb vcmi vcn vcp vbp bias
Xamp   vdda 0 sumn sump outp outn vcm phs phsb pha phab preset presetb pdb
+      vcmi vcn vcp vbp opamp

* -----------------------------------------------------------------------------
* Load of the next stage
* -----------------------------------------------------------------------------
Rnp    outp  nlp   400
Cnp    nlp   0     320f
Rnn    outn  nln   400
Cnn    nln   0     320f
Cwp    outp  0     40f
Cwn    outn  0     40f

.control
save v(outp) v(outn) v(vcmi) i(vdd) v(vrefp) v(vrefn) v(xdut.gpp) v(xdut.gpn) v(xdut.gnp) v(xdut.gnn)
+ v(xdut.zg) v(xdut.bsp) v(xdut.bsn)
tran 50p 1100n
let vod = v(outp) - v(outn)
meas tran vout0 find vod at=395.600n
let err0 = 100*abs(vout0 - (0.3000))/0.8
meas tran vout1 find vod at=495.600n
let err1 = 100*abs(vout1 - (-0.1000))/0.8
meas tran vout2 find vod at=595.600n
let err2 = 100*abs(vout2 - (0.1000))/0.8
meas tran vout3 find vod at=695.600n
let err3 = 100*abs(vout3 - (-0.1000))/0.8
meas tran vout4 find vod at=795.600n
let err4 = 100*abs(vout4 - (0.1000))/0.8
meas tran vout5 find vod at=895.600n
let err5 = 100*abs(vout5 - (-0.3000))/0.8
meas tran vout6 find vod at=995.600n
let err6 = 100*abs(vout6 - (0.1000))/0.8
meas tran vout7 find vod at=1095.600n
let err7 = 100*abs(vout7 - (-0.1000))/0.8
let error_pct_fs = err0
if err1 > error_pct_fs
  let error_pct_fs = err1
end
if err2 > error_pct_fs
  let error_pct_fs = err2
end
if err3 > error_pct_fs
  let error_pct_fs = err3
end
if err4 > error_pct_fs
  let error_pct_fs = err4
end
if err5 > error_pct_fs
  let error_pct_fs = err5
end
if err6 > error_pct_fs
  let error_pct_fs = err6
end
if err7 > error_pct_fs
  let error_pct_fs = err7
end
echo "error_pct_fs = $&error_pct_fs"

* Break-before-make: time for which a path from VREFP to VREFN has every
* switch with more than 0.3 V of gate drive.
let onpp = (v(vrefp) - v(xdut.gpp)) - 0.3
let onpp = (onpp + abs(onpp))/(2*abs(onpp) + 1e-9)
let onpn = (v(xdut.gpn) - v(vrefn)) - 0.3
let onpn = (onpn + abs(onpn))/(2*abs(onpn) + 1e-9)
let onnp = (v(vrefp) - v(xdut.gnp)) - 0.3
let onnp = (onnp + abs(onnp))/(2*abs(onnp) + 1e-9)
let onnn = (v(xdut.gnn) - v(vrefn)) - 0.3
let onnn = (onnn + abs(onnn))/(2*abs(onnn) + 1e-9)
let onz = (v(xdut.zg) - v(xdut.bsp)) - 0.3
let onz = (onz + abs(onz))/(2*abs(onz) + 1e-9)
let short = onpp*onpn + onnp*onnn + onpp*onz*onnn + onnp*onz*onpn
meas tran overlap integ short from=301n to=1099n
let bbm_overlap_ps = overlap*1e12
echo "bbm_overlap_ps = $&bbm_overlap_ps"
meas tran vcmi_v avg v(vcmi) from=300n to=1100n
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
