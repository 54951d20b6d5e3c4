* =============================================================================
* mdac_switches.sp  on-resistance of the switches inside the amplification loop
* =============================================================================
.include ../../circuits/bootswitch.sp
.include ../../circuits/mdac.sp

.param vx=0.6
.param vcmi=0.55

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd    vdda  0   {vdd}
Vrp    vrefp 0   0.8
Vrn    vrefn 0   0.4
Vcmi   vcmi  0   {vcmi}
Vin    vin   0   0.6

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* PHSE ends 0.5 ns before PHS, and PHA starts 1 ns after PHS ends.
Vse    phse_in 0 pulse(0 {vdd} 1n 0.2n 0.2n 38.3n 100n)
Vs     phs_in  0 pulse(0 {vdd} 1n 0.2n 0.2n 38.8n 100n)
Va     pha_in  0 pulse(0 {vdd} 41n 0.2n 0.2n 58n 100n)
XBse   phseb phse_in vdda 0 sg13g2_inv_4
XDse   phse  phseb  vdda 0 sg13g2_inv_4
XBs    phsb  phs_in  vdda 0 sg13g2_inv_4
XDs    phs   phsb   vdda 0 sg13g2_inv_4
XBa    phab  pha_in  vdda 0 sg13g2_inv_4
XDa    pha   phab   vdda 0 sg13g2_inv_4

* -----------------------------------------------------------------------------
* D = +1: flip switches and the P-state reference switches
* -----------------------------------------------------------------------------
* Every plate is held 10 mV from the far side of its switch by an ideal
* source, so that source's current gives the switch resistance.
XP     vdda 0 vin vin sump sumn outp outn vrefp vrefn vcmi
+      phs phsb phse pha phab vdda vdda mdac
Vop    outp  0   {vx}
Von    outn  0   {vx}
Vfp    xp.bfp 0  {vx-0.01}
Vfn    xp.bfn 0  {vx-0.01}
Vpp    xp.bsp 0  0.79
Vpn    xp.bsn 0  0.41

* -----------------------------------------------------------------------------
* D = -1: M-state reference switches
* -----------------------------------------------------------------------------
XM     vdda 0 vin vin sump_m sumn_m outm outm vrefp vrefn vcmi
+      phs phsb phse pha phab 0 0 mdac
Vom    outm  0   0.6
Vmp    xm.bsp 0  0.41
Vmn    xm.bsn 0  0.79

* -----------------------------------------------------------------------------
* D = 0: middle switch
* -----------------------------------------------------------------------------
XZ     vdda 0 vin vin sump_z sumn_z outz outz vrefp vrefn vcmi
+      phs phsb phse pha phab 0 vdda mdac
Voz    outz  0   0.6
Vzp    xz.bsp 0  {vx}
Vzn    xz.bsn 0  {vx-0.01}

* -----------------------------------------------------------------------------
* DC paths for the summing nodes
* -----------------------------------------------------------------------------
* The summing nodes float while the top plates are open; these stand in for
* the op-amp input so that the operating point exists.
Rsp    sump   vcmi 1G
Rsn    sumn   vcmi 1G
Rspm   sump_m vcmi 1G
Rsnm   sumn_m vcmi 1G
Rspz   sump_z vcmi 1G
Rsnz   sumn_z vcmi 1G

.control
save i(vfp) i(vfn) i(vpp) i(vpn) i(vmp) i(vmn) i(vzn)
let ron_loop_max_ohm = 0
foreach level 0.4 0.6 0.8
  alterparam vx = $level
  reset
  tran 50p 100n
  meas tran ifp find i(vfp) at=95n
  meas tran ifn find i(vfn) at=95n
  meas tran izn find i(vzn) at=95n
  let ron_flip_p = 0.01/abs(ifp)
  let ron_flip_n = 0.01/abs(ifn)
  let ron_mid = 0.01/abs(izn)
  echo "ron_flip_p_$level = $&ron_flip_p"
  echo "ron_flip_n_$level = $&ron_flip_n"
  echo "ron_mid_$level = $&ron_mid"
  foreach r ron_flip_p ron_flip_n ron_mid
    if $r > ron_loop_max_ohm
      let ron_loop_max_ohm = $r
    end
  end
end
meas tran ipp find i(vpp) at=95n
meas tran ipn find i(vpn) at=95n
meas tran imp find i(vmp) at=95n
meas tran imn find i(vmn) at=95n
let ron_refp_p = 0.01/abs(ipp)
let ron_refn_n = 0.01/abs(ipn)
let ron_refn_p = 0.01/abs(imp)
let ron_refp_n = 0.01/abs(imn)
echo "ron_refp_p = $&ron_refp_p"
echo "ron_refn_n = $&ron_refn_n"
echo "ron_refn_p = $&ron_refn_p"
echo "ron_refp_n = $&ron_refp_n"
foreach r ron_refp_p ron_refn_n ron_refn_p ron_refp_n
  if $r > ron_loop_max_ohm
    let ron_loop_max_ohm = $r
  end
end
echo "ron_loop_max_ohm = $&ron_loop_max_ohm"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
