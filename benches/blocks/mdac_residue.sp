* =============================================================================
* mdac_residue.sp  residue of the MDAC around a stand-in amplifier
* =============================================================================
.include ../../circuits/bootswitch.sp
.include ../../circuits/mdac.sp

.param vcmi=0.45

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd    vdda  0   {vdd}
Vrp    vrefp_s 0 0.8
Rrp    vrefp_s vrefp 10
Vrn    vrefn_s 0 0.4
Rrn    vrefn_s vrefn 10
Vcmi   vcmi  0   {vcmi}

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* PHS is high from 0.6 ns to 49.2 ns of each 100 ns cycle, PHSE falls 0.5 ns
* earlier, and PHA is high from 50.6 ns to 99.1 ns.
Vse    phse_in 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 48.0n 100n)
Vs     phs_in  0 pulse(0 {vdd} 0.5n 0.2n 0.2n 48.5n 100n)
Va     pha_in  0 pulse(0 {vdd} 50.5n 0.2n 0.2n 48.3n 100n)
XBse   phseb phse_in vdda 0 sg13g2_inv_4
XDse   phse  phseb   vdda 0 sg13g2_inv_4
XBs    phsb  phs_in  vdda 0 sg13g2_inv_4
XDs    phs   phsb    vdda 0 sg13g2_inv_4
XBa    phab  pha_in  vdda 0 sg13g2_inv_4
XDa    pha   phab    vdda 0 sg13g2_inv_4

* -----------------------------------------------------------------------------
* Input and decisions
* -----------------------------------------------------------------------------
* The input steps during the previous amplification.  DH and DL take their
* new values 2 ns and 2.5 ns after PHS falls, after PHA has risen, so the DAC
* first sees the previous decision and then an intermediate code.
Vinp src_p 0 pwl(0 0.7750 60.000n 0.7750 60.200n 0.6750 160.000n 0.6750 160.200n 0.6250 
+ 260.000n 0.6250 260.200n 0.5750 360.000n 0.5750 360.200n 0.5250 460.000n 0.5250 
+ 460.200n 0.4250 560.000n 0.4250 560.200n 0.7250 660.000n 0.7250 660.200n 0.4750)
Vinn src_n 0 pwl(0 0.4250 60.000n 0.4250 60.200n 0.5250 160.000n 0.5250 160.200n 0.5750 
+ 260.000n 0.5750 260.200n 0.6250 360.000n 0.6250 360.200n 0.6750 460.000n 0.6750 
+ 460.200n 0.7750 560.000n 0.7750 560.200n 0.4750 660.000n 0.4750 660.200n 0.7250)
Vdh dh_in 0 pwl(0 0 51.200n 0 51.400n {vdd} 151.200n {vdd} 151.400n {vdd} 251.200n {vdd} 
+ 251.400n 0 351.200n 0 351.400n 0 451.200n 0 451.400n 0 551.200n 0 551.400n 0 651.200n 0 
+ 651.400n {vdd} 751.200n {vdd} 751.400n 0)
Vdl dl_in 0 pwl(0 0 51.700n 0 51.900n {vdd} 151.700n {vdd} 151.900n {vdd} 251.700n {vdd} 
+ 251.900n {vdd} 351.700n {vdd} 351.900n {vdd} 451.700n {vdd} 451.900n 0 551.700n 0 
+ 551.900n 0 651.700n 0 651.900n {vdd} 751.700n {vdd} 751.900n 0)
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
* Stand-in amplifier
* -----------------------------------------------------------------------------
* Behavioural stand-in for the op-amp: gain 2000, one pole, 100 MHz unity
* gain, output common mode held at 0.6 V, 100 ohm output resistance.  The 1 Gohm
* resistors give the summing nodes a DC path for the operating point.
Gamp   0     amp   sumn sump 1m
Ramp   amp   0     2meg
Camp   amp   0     1.59p
Bop    opi   0     v=0.6+v(amp)/2
Bon    oni   0     v=0.6-v(amp)/2
Rsp    sump  vcmi  1G
Rsn    sumn  vcmi  1G
Rop    opi   outp  100
Ron    oni   outn  100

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
save v(outp) v(outn) v(vrefp) v(vrefn) v(xdut.gpp) v(xdut.gpn) v(xdut.gnp) v(xdut.gnn)
+ v(xdut.zg) v(xdut.bsp) v(xdut.bsn)
tran 50p 800n
let vod = v(outp) - v(outn)
meas tran vout0 find vod at=95.600n
let err0 = 100*abs(vout0 - (0.3000))/0.8
meas tran vout1 find vod at=195.600n
let err1 = 100*abs(vout1 - (-0.1000))/0.8
meas tran vout2 find vod at=295.600n
let err2 = 100*abs(vout2 - (0.1000))/0.8
meas tran vout3 find vod at=395.600n
let err3 = 100*abs(vout3 - (-0.1000))/0.8
meas tran vout4 find vod at=495.600n
let err4 = 100*abs(vout4 - (0.1000))/0.8
meas tran vout5 find vod at=595.600n
let err5 = 100*abs(vout5 - (-0.3000))/0.8
meas tran vout6 find vod at=695.600n
let err6 = 100*abs(vout6 - (0.1000))/0.8
meas tran vout7 find vod at=795.600n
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
meas tran overlap integ short from=1n to=799n
let bbm_overlap_ps = overlap*1e12
echo "bbm_overlap_ps = $&bbm_overlap_ps"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
