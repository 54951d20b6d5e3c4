* =============================================================================
* bootswitch_ron.sp  on-resistance and terminal stress of bootswitch
* =============================================================================
.include ../../circuits/bootswitch.sp

* -----------------------------------------------------------------------------
* Supply and clock
* -----------------------------------------------------------------------------
Vdd    vdda 0    {vdd}
Vclk   clk  0    pulse(0 {vdd} 5n 0.2n 0.2n 49.8n 100n)
Xib    onb  clk  vdda 0 sg13g2_inv_2
Xio    on   onb  vdda 0 sg13g2_inv_2

* -----------------------------------------------------------------------------
* Resistance at 0.4, 0.6 and 0.8 V
* -----------------------------------------------------------------------------
* Each output is held 10 mV below the input by an ideal source, so the
* current in that source gives ron directly.
V4     src4 0    0.4
R4     src4 in4  50
Va4    outa4 0   0.39
Vb4    outb4 0   0.39
X4     vdda 0 in4 outa4 outb4 on onb bootswitch

V6     src6 0    0.6
R6     src6 in6  50
Va6    outa6 0   0.59
Vb6    outb6 0   0.59
X6     vdda 0 in6 outa6 outb6 on onb bootswitch

V8     src8 0    0.8
R8     src8 in8  50
Va8    outa8 0   0.79
Vb8    outb8 0   0.79
X8     vdda 0 in8 outa8 outb8 on onb bootswitch

* -----------------------------------------------------------------------------
* Stress at 0.8 V input
* -----------------------------------------------------------------------------
* Outputs relax toward 0.4 V and 1.0 V while off, the extremes a sampling
* capacitor bottom plate meets in amplification. The sizes are the input
* switch's; the flip switch's are set with stress_wsw and stress_wcb.
.param stress_wsw = 6u
.param stress_wcb = 11u
Vs     srcs 0    0.8
Rs     srcs ins  50
Xstr   vdda 0 ins outas outbs on onb bootswitch wsw={stress_wsw} wcb={stress_wcb}
Cla    outas 0   150f
Rla    outas rla 20k
Vla    rla  0    0.4
Clb    outbs 0   150f
Rlb    outbs rlb 20k
Vlb    rlb  0    1.0

.control
save v(vdda) v(in4) v(in6) v(in8) i(va4) i(vb4) i(va6) i(vb6) i(va8) i(vb8)
+ v(ins) v(outas) v(outbs) v(on) v(onb) v(xstr.g) v(xstr.bt) v(xstr.bb) v(xstr.x) v(xstr.d)
tran 20p 200n
let w_ron_a4 = (v(in4)-0.39)/i(va4)
meas tran ron_a4 find w_ron_a4 at=50n
let w_ron_b4 = (v(in4)-0.39)/i(vb4)
meas tran ron_b4 find w_ron_b4 at=50n
let w_ron_a6 = (v(in6)-0.59)/i(va6)
meas tran ron_a6 find w_ron_a6 at=50n
let w_ron_b6 = (v(in6)-0.59)/i(vb6)
meas tran ron_b6 find w_ron_b6 at=50n
let w_ron_a8 = (v(in8)-0.79)/i(va8)
meas tran ron_a8 find w_ron_a8 at=50n
let w_ron_b8 = (v(in8)-0.79)/i(vb8)
meas tran ron_b8 find w_ron_b8 at=50n
let w_vgate_boost_v = v(xstr.g)-v(ins)
meas tran vgate_boost_v find w_vgate_boost_v at=50n
let ron_max_ohm = ron_a4
if ron_b4 > ron_max_ohm
  let ron_max_ohm = ron_b4
end
if ron_a6 > ron_max_ohm
  let ron_max_ohm = ron_a6
end
if ron_b6 > ron_max_ohm
  let ron_max_ohm = ron_b6
end
if ron_a8 > ron_max_ohm
  let ron_max_ohm = ron_a8
end
if ron_b8 > ron_max_ohm
  let ron_max_ohm = ron_b8
end
echo "ron_max_ohm = $&ron_max_ohm"
let vmax_stress_v = 0
let vmax_nbulk_v = 0
let s_sa = abs(v(outas)-v(xstr.g))
let tmp = abs(v(outas)-v(ins))
let s_sa = (s_sa+tmp+abs(s_sa-tmp))/2
let tmp = abs(v(xstr.g)-v(ins))
let s_sa = (s_sa+tmp+abs(s_sa-tmp))/2
let s_sa = vecmax(s_sa)
echo "stress_sa_v = $&s_sa"
if s_sa > vmax_stress_v
  let vmax_stress_v = s_sa
end
let b_sa = abs(0-v(outas))
let tmp = abs(0-v(xstr.g))
let b_sa = (b_sa+tmp+abs(b_sa-tmp))/2
let tmp = abs(0-v(ins))
let b_sa = (b_sa+tmp+abs(b_sa-tmp))/2
let b_sa = vecmax(b_sa)
if b_sa > vmax_nbulk_v
  let vmax_nbulk_v = b_sa
end
let s_sb = abs(v(outbs)-v(xstr.g))
let tmp = abs(v(outbs)-v(ins))
let s_sb = (s_sb+tmp+abs(s_sb-tmp))/2
let tmp = abs(v(xstr.g)-v(ins))
let s_sb = (s_sb+tmp+abs(s_sb-tmp))/2
let s_sb = vecmax(s_sb)
echo "stress_sb_v = $&s_sb"
if s_sb > vmax_stress_v
  let vmax_stress_v = s_sb
end
let b_sb = abs(0-v(outbs))
let tmp = abs(0-v(xstr.g))
let b_sb = (b_sb+tmp+abs(b_sb-tmp))/2
let tmp = abs(0-v(ins))
let b_sb = (b_sb+tmp+abs(b_sb-tmp))/2
let b_sb = vecmax(b_sb)
if b_sb > vmax_nbulk_v
  let vmax_nbulk_v = b_sb
end
let s_mcb = abs(v(xstr.bb)-v(onb))
let tmp = abs(v(xstr.bb)-0)
let s_mcb = (s_mcb+tmp+abs(s_mcb-tmp))/2
let tmp = abs(v(onb)-0)
let s_mcb = (s_mcb+tmp+abs(s_mcb-tmp))/2
let s_mcb = vecmax(s_mcb)
echo "stress_mcb_v = $&s_mcb"
if s_mcb > vmax_stress_v
  let vmax_stress_v = s_mcb
end
let b_mcb = abs(0-v(xstr.bb))
let tmp = abs(0-v(onb))
let b_mcb = (b_mcb+tmp+abs(b_mcb-tmp))/2
let b_mcb = vecmax(b_mcb)
if b_mcb > vmax_nbulk_v
  let vmax_nbulk_v = b_mcb
end
let s_mct = abs(v(vdda)-v(xstr.g))
let tmp = abs(v(vdda)-v(xstr.bt))
let s_mct = (s_mct+tmp+abs(s_mct-tmp))/2
let tmp = abs(v(xstr.g)-v(xstr.bt))
let s_mct = (s_mct+tmp+abs(s_mct-tmp))/2
let tmp = abs(v(xstr.bt)-v(vdda))
let s_mct = (s_mct+tmp+abs(s_mct-tmp))/2
let tmp = abs(v(xstr.bt)-v(xstr.g))
let s_mct = (s_mct+tmp+abs(s_mct-tmp))/2
let s_mct = vecmax(s_mct)
echo "stress_mct_v = $&s_mct"
if s_mct > vmax_stress_v
  let vmax_stress_v = s_mct
end
let s_mtg = abs(v(xstr.g)-v(xstr.x))
let tmp = abs(v(xstr.g)-v(xstr.bt))
let s_mtg = (s_mtg+tmp+abs(s_mtg-tmp))/2
let tmp = abs(v(xstr.x)-v(xstr.bt))
let s_mtg = (s_mtg+tmp+abs(s_mtg-tmp))/2
let tmp = abs(v(xstr.bt)-v(xstr.g))
let s_mtg = (s_mtg+tmp+abs(s_mtg-tmp))/2
let tmp = abs(v(xstr.bt)-v(xstr.x))
let s_mtg = (s_mtg+tmp+abs(s_mtg-tmp))/2
let s_mtg = vecmax(s_mtg)
echo "stress_mtg_v = $&s_mtg"
if s_mtg > vmax_stress_v
  let vmax_stress_v = s_mtg
end
let s_mbi = abs(v(xstr.bb)-v(xstr.g))
let tmp = abs(v(xstr.bb)-v(ins))
let s_mbi = (s_mbi+tmp+abs(s_mbi-tmp))/2
let tmp = abs(v(xstr.g)-v(ins))
let s_mbi = (s_mbi+tmp+abs(s_mbi-tmp))/2
let s_mbi = vecmax(s_mbi)
echo "stress_mbi_v = $&s_mbi"
if s_mbi > vmax_stress_v
  let vmax_stress_v = s_mbi
end
let b_mbi = abs(0-v(xstr.bb))
let tmp = abs(0-v(xstr.g))
let b_mbi = (b_mbi+tmp+abs(b_mbi-tmp))/2
let tmp = abs(0-v(ins))
let b_mbi = (b_mbi+tmp+abs(b_mbi-tmp))/2
let b_mbi = vecmax(b_mbi)
if b_mbi > vmax_nbulk_v
  let vmax_nbulk_v = b_mbi
end
let s_mbs = abs(v(xstr.bb)-v(on))
let tmp = abs(v(xstr.bb)-v(ins))
let s_mbs = (s_mbs+tmp+abs(s_mbs-tmp))/2
let tmp = abs(v(on)-v(ins))
let s_mbs = (s_mbs+tmp+abs(s_mbs-tmp))/2
let s_mbs = vecmax(s_mbs)
echo "stress_mbs_v = $&s_mbs"
if s_mbs > vmax_stress_v
  let vmax_stress_v = s_mbs
end
let b_mbs = abs(0-v(xstr.bb))
let tmp = abs(0-v(on))
let b_mbs = (b_mbs+tmp+abs(b_mbs-tmp))/2
let tmp = abs(0-v(ins))
let b_mbs = (b_mbs+tmp+abs(b_mbs-tmp))/2
let b_mbs = vecmax(b_mbs)
if b_mbs > vmax_nbulk_v
  let vmax_nbulk_v = b_mbs
end
let s_mx1 = abs(v(xstr.x)-v(on))
let tmp = abs(v(xstr.x)-v(xstr.bb))
let s_mx1 = (s_mx1+tmp+abs(s_mx1-tmp))/2
let tmp = abs(v(on)-v(xstr.bb))
let s_mx1 = (s_mx1+tmp+abs(s_mx1-tmp))/2
let s_mx1 = vecmax(s_mx1)
echo "stress_mx1_v = $&s_mx1"
if s_mx1 > vmax_stress_v
  let vmax_stress_v = s_mx1
end
let b_mx1 = abs(0-v(xstr.x))
let tmp = abs(0-v(on))
let b_mx1 = (b_mx1+tmp+abs(b_mx1-tmp))/2
let tmp = abs(0-v(xstr.bb))
let b_mx1 = (b_mx1+tmp+abs(b_mx1-tmp))/2
let b_mx1 = vecmax(b_mx1)
if b_mx1 > vmax_nbulk_v
  let vmax_nbulk_v = b_mx1
end
let s_mx2 = abs(v(xstr.x)-v(on))
let tmp = abs(v(xstr.x)-v(vdda))
let s_mx2 = (s_mx2+tmp+abs(s_mx2-tmp))/2
let tmp = abs(v(on)-v(vdda))
let s_mx2 = (s_mx2+tmp+abs(s_mx2-tmp))/2
let tmp = abs(v(vdda)-v(xstr.x))
let s_mx2 = (s_mx2+tmp+abs(s_mx2-tmp))/2
let tmp = abs(v(vdda)-v(on))
let s_mx2 = (s_mx2+tmp+abs(s_mx2-tmp))/2
let s_mx2 = vecmax(s_mx2)
echo "stress_mx2_v = $&s_mx2"
if s_mx2 > vmax_stress_v
  let vmax_stress_v = s_mx2
end
let s_mdc = abs(v(xstr.g)-v(vdda))
let tmp = abs(v(xstr.g)-v(xstr.d))
let s_mdc = (s_mdc+tmp+abs(s_mdc-tmp))/2
let tmp = abs(v(vdda)-v(xstr.d))
let s_mdc = (s_mdc+tmp+abs(s_mdc-tmp))/2
let s_mdc = vecmax(s_mdc)
echo "stress_mdc_v = $&s_mdc"
if s_mdc > vmax_stress_v
  let vmax_stress_v = s_mdc
end
let b_mdc = abs(0-v(xstr.g))
let tmp = abs(0-v(vdda))
let b_mdc = (b_mdc+tmp+abs(b_mdc-tmp))/2
let tmp = abs(0-v(xstr.d))
let b_mdc = (b_mdc+tmp+abs(b_mdc-tmp))/2
let b_mdc = vecmax(b_mdc)
if b_mdc > vmax_nbulk_v
  let vmax_nbulk_v = b_mdc
end
let s_mdn = abs(v(xstr.d)-v(onb))
let tmp = abs(v(xstr.d)-0)
let s_mdn = (s_mdn+tmp+abs(s_mdn-tmp))/2
let tmp = abs(v(onb)-0)
let s_mdn = (s_mdn+tmp+abs(s_mdn-tmp))/2
let s_mdn = vecmax(s_mdn)
echo "stress_mdn_v = $&s_mdn"
if s_mdn > vmax_stress_v
  let vmax_stress_v = s_mdn
end
let b_mdn = abs(0-v(xstr.d))
let tmp = abs(0-v(onb))
let b_mdn = (b_mdn+tmp+abs(b_mdn-tmp))/2
let b_mdn = vecmax(b_mdn)
if b_mdn > vmax_nbulk_v
  let vmax_nbulk_v = b_mdn
end
echo "vmax_stress_v = $&vmax_stress_v"
meas tran vsup find v(vdda) at=1n
let stress_margin_mv = (vsup + 0.1 - vmax_stress_v) * 1000
echo "stress_margin_mv = $&stress_margin_mv"
echo "vmax_nbulk_v = $&vmax_nbulk_v"
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
