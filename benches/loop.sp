viera-pipe loop: differential, common-mode and boost loop margins of a stage in amplification
* =============================================================================
* loop.sp  stage loop margins over the output swing
* =============================================================================

.include ../circuits/opamp.sp
.include ../circuits/bias.sp
.include ../circuits/bootswitch.sp
.include ../circuits/mdac.sp
.include ../circuits/comparator.sp
.include ../circuits/flash.sp

* -----------------------------------------------------------------------------
* Supplies, references and controls
* -----------------------------------------------------------------------------
VDD   VDDA    0 {vdd}
VSOP  VDDA    VDDO 0
VCM   VCM     0 0.6
VRP   VREFP   0 0.8
VRN   VREFN   0 0.4
VPD   PD      0 0
VPDB  PDB     0 {vdd}
VPRE  PRESET  0 0
VPREB PRESETB 0 {vdd}
VHI   HI      0 {vdd}

* The output level and the boosts are sources, changed by alter, so that no
* run needs a reset.
.global VOD BOOSTF BOOSTI BOOSTZ
VOD   VOD     0 0
VBSTF BOOSTF  0 0.9
VBSTI BOOSTI  0 0.9
VBSTZ BOOSTZ  0 0.9

* -----------------------------------------------------------------------------
* Boost reference
* -----------------------------------------------------------------------------
* A bootstrapped gate holds its boost as charge, which an operating point
* cannot find. This MDAC is clocked through one sampling and one amplification
* phase in the middle DAC state before the AC runs, and the gate-to-input
* voltage of each bootstrap at the end of its phase sets the DC level of that
* gate in the loops below.
Vtse  tse_in 0 pulse(0 {vdd} 1n 0.2n 0.2n 13.3n 100n)
Vts   ts_in  0 pulse(0 {vdd} 1n 0.2n 0.2n 13.8n 100n)
Vta   ta_in  0 pulse(0 {vdd} 16n 0.2n 0.2n 30n 100n)
XTse  tseb tse_in VDDA 0 sg13g2_inv_4
XTsed tse  tseb   VDDA 0 sg13g2_inv_4
XTs   tsb  ts_in  VDDA 0 sg13g2_inv_4
XTsd  ts   tsb    VDDA 0 sg13g2_inv_4
XTa   tab  ta_in  VDDA 0 sg13g2_inv_4
XTad  ta   tab    VDDA 0 sg13g2_inv_4
VTin  tin  0 0.6
VTcm  tcm  0 0.33
VTop  tout 0 0.6
XT    VDDA 0 tin tin tsump tsumn tout tout VREFP VREFN tcm
+     ts tsb tse ta tab 0 HI mdac
RTsp  tsump tcm 1G
RTsn  tsumn tcm 1G

* -----------------------------------------------------------------------------
* Op-amp core with its boost loops broken
* -----------------------------------------------------------------------------
* opamp_core with each boost output (GN1, GN2, GP1, GP2) parted from its
* cascode gate by a Middlebrook pair, since no port of opamp_core lies in a
* boost loop. Every device and size must match opamp_core, so the bench
* compares the differential loop gain of each copy with that of the real core
* at every level, and withholds the boost margin if they differ by 1%.
.subckt opamp_core_broken VDDA VSSA INP INN DP DN LG PRESET PDB VCMI VCN VCP VBP
XM1   SN   INP    TAIL VSSA sg13_lv_nmos w=24.5u l=0.4u  ng=7
XM2   SP   INN    TAIL VSSA sg13_lv_nmos w=24.5u l=0.4u  ng=7
XSW   TAIL PDB    VSSA VSSA sg13_lv_nmos w=14u   l=0.13u ng=4
XC1   DN   GN1C   SN   VSSA sg13_lv_nmos w=10.5u l=0.5u  ng=7
XC2   DP   GN2C   SP   VSSA sg13_lv_nmos w=10.5u l=0.5u  ng=7
XC3   DN   GP1C   LN   VDDA sg13_lv_pmos w=84u   l=0.5u  ng=21
XC4   DP   GP2C   LP   VDDA sg13_lv_pmos w=84u   l=0.5u  ng=21
XL1   LN   LG     VDDA VDDA sg13_lv_pmos w=56u   l=0.6u  ng=14
XL2   LP   LG     VDDA VDDA sg13_lv_pmos w=56u   l=0.6u  ng=14
XLU   LG   PDB    VDDA VDDA sg13_lv_pmos w=0.5u  l=0.13u ng=1
XRN1  VDDA VCN    RN   VSSA sg13_lv_nmos w=0.63u l=1u    ng=1
XRN0  RN   VCMI   TAIL VSSA sg13_lv_nmos w=0.88u l=0.4u  ng=1
XRP1  RP   VBP    VDDA VDDA sg13_lv_pmos w=2u    l=0.6u  ng=1
XRP2  VSSA VCP    RP   VDDA sg13_lv_pmos w=1u    l=0.3u  ng=1
XBN1  GN1  SN     BTN1 VDDA sg13_lv_pmos w=0.5u  l=0.3u  ng=1
XBN2  MN1  RN     BTN1 VDDA sg13_lv_pmos w=0.5u  l=0.3u  ng=1
XBN3  GN1  MN1    VSSA VSSA sg13_lv_nmos w=2u    l=1u    ng=1
XBN4  MN1  MN1    VSSA VSSA sg13_lv_nmos w=2u    l=1u    ng=1
XBN5  BTN1 VBP    VDDA VDDA sg13_lv_pmos w=4u    l=0.6u  ng=1
XBN6  GN2  SP     BTN2 VDDA sg13_lv_pmos w=0.5u  l=0.3u  ng=1
XBN7  MN2  RN     BTN2 VDDA sg13_lv_pmos w=0.5u  l=0.3u  ng=1
XBN8  GN2  MN2    VSSA VSSA sg13_lv_nmos w=2u    l=1u    ng=1
XBN9  MN2  MN2    VSSA VSSA sg13_lv_nmos w=2u    l=1u    ng=1
XBN10 BTN2 VBP    VDDA VDDA sg13_lv_pmos w=4u    l=0.6u  ng=1
XBP1  GP1  LN     BTP1 VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1
XBP2  MP1  RP     BTP1 VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1
XBP3  GP1  MP1    VDDA VDDA sg13_lv_pmos w=2u    l=1u    ng=1
XBP4  MP1  MP1    VDDA VDDA sg13_lv_pmos w=2u    l=1u    ng=1
XBP5  BTP1 VCMI   TAIL VSSA sg13_lv_nmos w=1.75u l=0.4u  ng=1
XBP6  GP2  LP     BTP2 VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1
XBP7  MP2  RP     BTP2 VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1
XBP8  GP2  MP2    VDDA VDDA sg13_lv_pmos w=2u    l=1u    ng=1
XBP9  MP2  MP2    VDDA VDDA sg13_lv_pmos w=2u    l=1u    ng=1
XBP10 BTP2 VCMI   TAIL VSSA sg13_lv_nmos w=1.75u l=0.4u  ng=1
XIP   INP  PRESET VCMI VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1
XIN   INN  PRESET VCMI VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1

* boost loop breaks, cascode gate side positive
VB1   GN1C GN1  dc 0 ac 0
VB2   GN2C GN2  dc 0 ac 0
VB3   GP1C GP1  dc 0 ac 0
VB4   GP2C GP2  dc 0 ac 0
IB1   0    GN1C dc 0 ac 0
IB2   0    GN2C dc 0 ac 0
IB3   0    GP1C dc 0 ac 0
IB4   0    GP2C dc 0 ac 0
.ends opamp_core_broken

* -----------------------------------------------------------------------------
* Stage network in amplification
* -----------------------------------------------------------------------------
* The op-amp loop is broken between the cascode drains (DP, DN) and
* everything they drive, so the differential path through Cf and the CMFB
* path are both cut. own_stage holds the switches and capacitors of the
* stage's mdac in amplification, and next_stage those of the next stage's
* mdac sampling the outputs, each with the devices, sizes and finger counts
* of mdac. Stage 6 drives the flash subcircuit itself. The DAC decode is left
* out, and each DAC gate is held where its NAND or NOR puts it, at a rail
* (GPP, GNN), or for the middle switch at VREFP plus its boost (ZG).
*
* The 1e9 H inductors only set the operating point and are open from 1 kHz
* up: the inputs at VCMI (differential servo to the level VOD), the load
* gates where the switched-capacitor CMFB settles (VBP plus the output
* common-mode error), and each bootstrapped gate that is on at its input
* plus the boost found above. The bootstraps themselves are the bootswitch
* subcircuit, so their gates follow the input through the boost capacitor
* at AC. Both amplifier servos are clamped to keep the operating point away
* from false solutions with the outputs at a rail.
.subckt own_stage DP DN OUTP OUTN SUMP SUMN LG VDDA VSSA VCM VREFP VREFN
+ VCMI VBP PHA PHAB PRESET PRESETB HI GPP GNN ZG

XCMFB VDDA VSSA OUTP OUTN LG VCM VBP PHA PHAB PRESET PRESETB opamp_cmfb

* array
XCSP  SUMP BSP  cap_cmim w=10u l=10u
XCFP  SUMP BFP  cap_cmim w=10u l=10u
XCSN  SUMN BSN  cap_cmim w=10u l=10u
XCFN  SUMN BFN  cap_cmim w=10u l=10u

* sampling switches, off
XBIP  VDDA VSSA VCM  BSP  BFP  VSSA HI bootswitch wsw=6u wcb=11u
XBIN  VDDA VSSA VCM  BSN  BFN  VSSA HI bootswitch wsw=6u wcb=11u
XTPP  SUMP VSSA VCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=2
XTPN  SUMN VSSA VCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=2
XSON  OUTP VSSA OUTN VSSA sg13_lv_nmos w=1u l=0.5u
XSOP  OUTP HI   OUTN VDDA sg13_lv_pmos w=1u l=0.5u

* flip switches, on
XBFP  VDDA VSSA OUTP BFP  BFP  HI VSSA bootswitch wsw=1.5u wcb=13u
XBFN  VDDA VSSA OUTN BFN  BFN  HI VSSA bootswitch wsw=1.5u wcb=13u

* DAC switches, gates held
XSPP  BSP  GPP  VREFP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XSPN  BSP  VSSA VREFN VSSA sg13_lv_nmos w=6u l=0.13u ng=2
XSNP  BSN  HI   VREFP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XSNN  BSN  GNN  VREFN VSSA sg13_lv_nmos w=6u l=0.13u ng=2
XSZ   BSP  ZG   BSN   VSSA sg13_lv_nmos w=3u l=0.13u ng=2

* output wiring to the next stage
XWRP  OUTP VSSA cparasitic c=30f
XWRN  OUTN VSSA cparasitic c=30f

* Middlebrook injection, load side positive
VIP   OUTP DP dc 0 ac 0
VIN   OUTN DN dc 0 ac 0
IIP   0 OUTP dc 0 ac 0
IIN   0 OUTN dc 0 ac 0

* operating-point servos
BSP   NSP 0 v={v(VCMI) + min(max(0.5*(v(OUTP)-v(OUTN)-v(VOD)), -0.05), 0.05)}
BSN   NSN 0 v={v(VCMI) - min(max(0.5*(v(OUTP)-v(OUTN)-v(VOD)), -0.05), 0.05)}
LSP   NSP SUMP 1e9
LSN   NSN SUMN 1e9
BLG   NLG 0 v={v(VBP) + min(max(0.5*(v(OUTP)+v(OUTN)) - v(VCM), -0.2), 0.2)}
LLG   NLG LG 1e9
BGFP  NGFP 0 v={v(OUTP) + v(BOOSTF)}
LGFP  NGFP XBFP.G 1e9
BGFN  NGFN 0 v={v(OUTN) + v(BOOSTF)}
LGFN  NGFN XBFN.G 1e9
.ends own_stage

.subckt next_stage OUTP OUTN VDDA VSSA VCM VREFP VREFN NVCMI HI

* array and input switches, sampling
XCSP  SUMP BSP cap_cmim w=10u l=10u
XCFP  SUMP BFP cap_cmim w=10u l=10u
XCSN  SUMN BSN cap_cmim w=10u l=10u
XCFN  SUMN BFN cap_cmim w=10u l=10u
XBIP  VDDA VSSA OUTP BSP  BFP  HI VSSA bootswitch wsw=6u wcb=11u
XBIN  VDDA VSSA OUTN BSN  BFN  HI VSSA bootswitch wsw=6u wcb=11u
XTPP  SUMP HI NVCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=2
XTPN  SUMN HI NVCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=2

* flip and DAC switches, off, the op-amp outputs at VCM
XBFP  VDDA VSSA VCM BFP BFP VSSA HI bootswitch wsw=1.5u wcb=13u
XBFN  VDDA VSSA VCM BFN BFN VSSA HI bootswitch wsw=1.5u wcb=13u
XSPP  BSP  HI   VREFP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XSPN  BSP  VSSA VREFN VSSA sg13_lv_nmos w=6u l=0.13u ng=2
XSNP  BSN  HI   VREFP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XSNN  BSN  VSSA VREFN VSSA sg13_lv_nmos w=6u l=0.13u ng=2
XSZ   BSP  VSSA BSN   VSSA sg13_lv_nmos w=3u l=0.13u ng=2

* comparator inputs, 5 fF each
XCMP  OUTP VSSA cparasitic c=10f
XCMN  OUTN VSSA cparasitic c=10f

BGIP  NGIP 0 v={v(OUTP) + v(BOOSTI)}
LGIP  NGIP XBIP.G 1e9
BGIN  NGIN 0 v={v(OUTN) + v(BOOSTI)}
LGIN  NGIN XBIN.G 1e9
.ends next_stage

* The flash's top-plate bootstrap has the size of a flip switch and sits at
* VCM, the input level at which the flip boost is found, so it takes that
* boost.
.subckt flash_load OUTP OUTN VDDA VSSA VCM HI
XFL   VDDA VSSA OUTP OUTN VCM T50 T60 T70 HI VSSA HI VSSA VSSA DF1 DF2 DF3 flash
VT50  T50 0 0.5
VT60  T60 0 0.6
VT70  T70 0 0.7
BGIP  NGIP 0 v={v(OUTP) + v(BOOSTI)}
LGIP  NGIP XFL.XBIP.G 1e9
BGIN  NGIN 0 v={v(OUTN) + v(BOOSTI)}
LGIN  NGIN XFL.XBIN.G 1e9
BGTP  NGTP 0 v={v(VCM) + v(BOOSTF)}
LGTP  NGTP XFL.XBTP.G 1e9
.ends flash_load

* -----------------------------------------------------------------------------
* Stage copies
* -----------------------------------------------------------------------------
* Every copy has its own stage bias and a second one for the next stage's
* VCMI, so that no injection reaches another copy. The outer state (D = 2)
* puts the P plate on VREFP and the N plate on VREFN, and the middle state
* joins the plates through XSZ.
*
* The bias block also has a zero-current solution, and gmin stepping can land
* on it (VBP above the rail), so the nodesets start each bias near the live
* one.
.subckt stage_loop DP DN OUTP OUTN VDDA VDDO VSSA VCM VREFP VREFN
+ PHA PHAB PRESET PRESETB PD PDB HI middle=0
IIN   IIN  0 10u
XBIAS VDDA VSSA IIN PD PDB VCMI VCN VCP VBP bias
.nodeset v(vbp)=0.7 v(vcp)=0.55 v(vcn)=0.55 v(vcmi)=0.33
IINX  IINX 0 10u
XBIX  VDDA VSSA IINX PD PDB NVCMI NCNX NCPX NBPX bias
.nodeset v(nbpx)=0.7 v(ncpx)=0.55 v(ncnx)=0.55 v(nvcmi)=0.33
XCORE VDDO VSSA SUMN SUMP DP DN LG PRESET PDB VCMI VCN VCP VBP opamp_core
XOWN  DP DN OUTP OUTN SUMP SUMN LG VDDA VSSA VCM VREFP VREFN
+     VCMI VBP PHA PHAB PRESET PRESETB HI GPP GNN ZG own_stage
XNEXT OUTP OUTN VDDA VSSA VCM VREFP VREFN NVCMI HI next_stage
BGPP  GPP 0 v={middle > 0.5 ? v(HI) : 0}
BGNN  GNN 0 v={middle > 0.5 ? 0 : v(HI)}
BGZ   ZG  0 v={middle > 0.5 ? v(VREFP) + v(BOOSTZ) : 0}
.ends stage_loop

.subckt stage_loop_flash DP DN OUTP OUTN VDDA VDDO VSSA VCM VREFP VREFN
+ PHA PHAB PRESET PRESETB PD PDB HI
IIN   IIN  0 10u
XBIAS VDDA VSSA IIN PD PDB VCMI VCN VCP VBP bias
.nodeset v(vbp)=0.7 v(vcp)=0.55 v(vcn)=0.55 v(vcmi)=0.33
XCORE VDDO VSSA SUMN SUMP DP DN LG PRESET PDB VCMI VCN VCP VBP opamp_core
XOWN  DP DN OUTP OUTN SUMP SUMN LG VDDA VSSA VCM VREFP VREFN
+     VCMI VBP PHA PHAB PRESET PRESETB HI VSSA HI VSSA own_stage
XNEXT OUTP OUTN VDDA VSSA VCM HI flash_load
.ends stage_loop_flash

.subckt stage_loop_broken DP DN OUTP OUTN VDDA VDDO VSSA VCM VREFP VREFN
+ PHA PHAB PRESET PRESETB PD PDB HI middle=0
IIN   IIN  0 10u
XBIAS VDDA VSSA IIN PD PDB VCMI VCN VCP VBP bias
.nodeset v(vbp)=0.7 v(vcp)=0.55 v(vcn)=0.55 v(vcmi)=0.33
IINX  IINX 0 10u
XBIX  VDDA VSSA IINX PD PDB NVCMI NCNX NCPX NBPX bias
.nodeset v(nbpx)=0.7 v(ncpx)=0.55 v(ncnx)=0.55 v(nvcmi)=0.33
XCORE VDDO VSSA SUMN SUMP DP DN LG PRESET PDB VCMI VCN VCP VBP opamp_core_broken
XOWN  DP DN OUTP OUTN SUMP SUMN LG VDDA VSSA VCM VREFP VREFN
+     VCMI VBP PHA PHAB PRESET PRESETB HI GPP GNN ZG own_stage
XNEXT OUTP OUTN VDDA VSSA VCM VREFP VREFN NVCMI HI next_stage
BGPP  GPP 0 v={middle > 0.5 ? v(HI) : 0}
BGNN  GNN 0 v={middle > 0.5 ? 0 : v(HI)}
BGZ   ZG  0 v={middle > 0.5 ? v(VREFP) + v(BOOSTZ) : 0}
.ends stage_loop_broken

* The real core in the outer and middle states, and in stage 6 with the
* flash load.
XO  DPO DNO OUTPO OUTNO VDDA VDDO 0 VCM VREFP VREFN HI 0 PRESET PRESETB PD PDB HI
+   stage_loop
XM  DPM DNM OUTPM OUTNM VDDA VDDM 0 VCM VREFP VREFN HI 0 PRESET PRESETB PD PDB HI
+   stage_loop middle=1
XF  DPF DNF OUTPF OUTNF VDDA VDDF 0 VCM VREFP VREFN HI 0 PRESET PRESETB PD PDB HI
+   stage_loop_flash
VSOM VDDA VDDM 0
VSOF VDDA VDDF 0

* In the middle state the Cs plates are joined and reach no reference, so
* they are held at the 0.6 V common mode that they sampled.
LPLM XM.XOWN.BSP VCM 1e9

* Four broken cores in the outer state, one for each boost loop, so that all
* four loops are injected in the same run.
XBO1 DPBO1 DNBO1 OUTPBO1 OUTNBO1 VDDA VDDBO1 0 VCM VREFP VREFN HI 0
+   PRESET PRESETB PD PDB HI stage_loop_broken
XBO2 DPBO2 DNBO2 OUTPBO2 OUTNBO2 VDDA VDDBO2 0 VCM VREFP VREFN HI 0
+   PRESET PRESETB PD PDB HI stage_loop_broken
XBO3 DPBO3 DNBO3 OUTPBO3 OUTNBO3 VDDA VDDBO3 0 VCM VREFP VREFN HI 0
+   PRESET PRESETB PD PDB HI stage_loop_broken
XBO4 DPBO4 DNBO4 OUTPBO4 OUTNBO4 VDDA VDDBO4 0 VCM VREFP VREFN HI 0
+   PRESET PRESETB PD PDB HI stage_loop_broken
VSBO1 VDDA VDDBO1 0
VSBO2 VDDA VDDBO2 0
VSBO3 VDDA VDDBO3 0
VSBO4 VDDA VDDBO4 0

.control
save v(xt.xbip.g) v(tin) v(xt.xbfp.g) v(tout) v(xt.zg) v(vrefp)

* -----------------------------------------------------------------------------
* Boosts from the clocked reference
* -----------------------------------------------------------------------------
* The servo inductors are cut to 1 nH for this run and restored after it:
* at 1e9 H the transient stops at its first timepoint (timestep too small).
foreach c xo xm xf xbo1 xbo2 xbo3 xbo4
  foreach l lsp lsn llg lgfp lgfn
    alter @l.{$c}.xown.{$l}[inductance] = 1e-9
  end
end
foreach c xo xm xbo1 xbo2 xbo3 xbo4
  alter @l.{$c}.xnext.lgip[inductance] = 1e-9
  alter @l.{$c}.xnext.lgin[inductance] = 1e-9
end
foreach l lgip lgin lgtp
  alter @l.xf.xnext.{$l}[inductance] = 1e-9
end
alter @lplm[inductance] = 1e-9
tran 1n 36n
let gate_input  = v(xt.xbip.g) - v(tin)
let gate_flip   = v(xt.xbfp.g) - v(tout)
let gate_middle = v(xt.zg) - v(vrefp)
meas tran boost_input_v  find gate_input  at=14n
meas tran boost_flip_v   find gate_flip   at=35n
meas tran boost_middle_v find gate_middle at=35n
foreach c xo xm xf xbo1 xbo2 xbo3 xbo4
  foreach l lsp lsn llg lgfp lgfn
    alter @l.{$c}.xown.{$l}[inductance] = 1e9
  end
end
foreach c xo xm xbo1 xbo2 xbo3 xbo4
  alter @l.{$c}.xnext.lgip[inductance] = 1e9
  alter @l.{$c}.xnext.lgin[inductance] = 1e9
end
foreach l lgip lgin lgtp
  alter @l.xf.xnext.{$l}[inductance] = 1e9
end
alter @lplm[inductance] = 1e9
alter vbsti dc = $&boost_input_v
alter vbstf dc = $&boost_flip_v
alter vbstz dc = $&boost_middle_v

* -----------------------------------------------------------------------------
* Operating point at 0 V
* -----------------------------------------------------------------------------
save i(vsop) v(outpo) v(outno)
op
let idd_ua = i(vsop)*1e6
echo "idd_ua = $&idd_ua"
destroy all

* -----------------------------------------------------------------------------
* Loop gains at each output level
* -----------------------------------------------------------------------------
* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), with the voltage injection
* and the current injection in separate runs. Each margin is taken at the
* first and the last unity crossing, so that a doublet cannot hide one.
save v(dpo) v(dno) v(outpo) v(outno) i(v.xo.xown.vip) i(v.xo.xown.vin)
+ v(dpm) v(dnm) v(outpm) v(outnm) i(v.xm.xown.vip) i(v.xm.xown.vin)
+ v(dpf) v(dnf) v(outpf) v(outnf) i(v.xf.xown.vip) i(v.xf.xown.vin)
+ v(xo.sump) v(xo.sumn)
+ v(dpbo1) v(dnbo1) v(outpbo1) v(outnbo1) i(v.xbo1.xown.vip) i(v.xbo1.xown.vin)
+ v(xbo1.xcore.gn1) v(xbo1.xcore.gn1c) i(v.xbo1.xcore.vb1)
+ v(dpbo2) v(dnbo2) v(outpbo2) v(outnbo2) i(v.xbo2.xown.vip) i(v.xbo2.xown.vin)
+ v(xbo2.xcore.gn2) v(xbo2.xcore.gn2c) i(v.xbo2.xcore.vb2)
+ v(dpbo3) v(dnbo3) v(outpbo3) v(outnbo3) i(v.xbo3.xown.vip) i(v.xbo3.xown.vin)
+ v(xbo3.xcore.gp1) v(xbo3.xcore.gp1c) i(v.xbo3.xcore.vb3)
+ v(dpbo4) v(dnbo4) v(outpbo4) v(outnbo4) i(v.xbo4.xown.vip) i(v.xbo4.xown.vin)
+ v(xbo4.xcore.gp2) v(xbo4.xcore.gp2c) i(v.xbo4.xcore.vb4)

set pm_worst = 999
set cm_pm_worst = 999
set boost_pm_worst = 999
set copy_error_worst = 0
set a0_worst = 999

foreach mv 0 200 400 -200 -400
  let magnitude = abs($mv)
  if $mv < 0
    set tag = "n$&magnitude"
  else
    set tag = "p$&magnitude"
  end
  let level = $mv/1000
  alter vod dc = $&level

  * run 1: differential voltage injection, boost loop voltage injection
  foreach c o m f
    alter @v.x{$c}.xown.vip[acmag] = 1
    alter @v.x{$c}.xown.vin[acmag] = 1
    alter @v.x{$c}.xown.vin[acphase] = 180
  end
  foreach k 1 2 3 4
    alter @v.xbo{$k}.xcore.vb{$k}[acmag] = 1
  end
  ac dec 40 1k 10g
  set p1 = $curplot

  * run 2: current injection at the same places
  foreach c o m f
    alter @v.x{$c}.xown.vip[acmag] = 0
    alter @v.x{$c}.xown.vin[acmag] = 0
    alter @i.x{$c}.xown.iip[acmag] = 1
    alter @i.x{$c}.xown.iin[acmag] = 1
    alter @i.x{$c}.xown.iin[acphase] = 180
  end
  foreach k 1 2 3 4
    alter @v.xbo{$k}.xcore.vb{$k}[acmag] = 0
    alter @i.xbo{$k}.xcore.ib{$k}[acmag] = 1
  end
  ac dec 40 1k 10g
  set p2 = $curplot

  * run 3: common-mode voltage injection, differential in the broken cores
  foreach c o m f
    alter @i.x{$c}.xown.iip[acmag] = 0
    alter @i.x{$c}.xown.iin[acmag] = 0
    alter @v.x{$c}.xown.vip[acmag] = 1
    alter @v.x{$c}.xown.vin[acmag] = 1
    alter @v.x{$c}.xown.vin[acphase] = 0
  end
  foreach k 1 2 3 4
    alter @i.xbo{$k}.xcore.ib{$k}[acmag] = 0
    alter @v.xbo{$k}.xown.vip[acmag] = 1
    alter @v.xbo{$k}.xown.vin[acmag] = 1
    alter @v.xbo{$k}.xown.vin[acphase] = 180
  end
  ac dec 40 1k 10g
  set p3 = $curplot

  * run 4: current injection at the same places
  foreach c o m f
    alter @v.x{$c}.xown.vip[acmag] = 0
    alter @v.x{$c}.xown.vin[acmag] = 0
    alter @i.x{$c}.xown.iip[acmag] = 1
    alter @i.x{$c}.xown.iin[acmag] = 1
    alter @i.x{$c}.xown.iin[acphase] = 0
  end
  foreach k 1 2 3 4
    alter @v.xbo{$k}.xown.vip[acmag] = 0
    alter @v.xbo{$k}.xown.vin[acmag] = 0
    alter @i.xbo{$k}.xown.iip[acmag] = 1
    alter @i.xbo{$k}.xown.iin[acmag] = 1
    alter @i.xbo{$k}.xown.iin[acphase] = 180
  end
  ac dec 40 1k 10g
  set p4 = $curplot
  foreach c o m f
    alter @i.x{$c}.xown.iip[acmag] = 0
    alter @i.x{$c}.xown.iin[acmag] = 0
  end
  foreach k 1 2 3 4
    alter @i.xbo{$k}.xown.iip[acmag] = 0
    alter @i.xbo{$k}.xown.iin[acmag] = 0
  end

  * differential margins
  setplot $p2
  let a0 = db(({$p1}.v(dpo)-{$p1}.v(dno))/({$p1}.v(xo.sumn)-{$p1}.v(xo.sump)))[0]
  echo "a0_db_{$tag} = $&a0"
  if a0 < $a0_worst
    set a0_worst = "$&a0"
  end
  foreach c o m f
    let tv = -({$p1}.v(dp{$c})-{$p1}.v(dn{$c}))/({$p1}.v(outp{$c})-{$p1}.v(outn{$c}))
    let id = i(v.x{$c}.xown.vip)-i(v.x{$c}.xown.vin)
    let ti = id/(2-id)
    let t_{$c} = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t_{$c})
    let tph = 180/pi*cph(t_{$c})
    meas ac ph_first find tph when tdb=0
    meas ac ph_last find tph when tdb=0 cross=last
    let pm = 180 + min(ph_first, ph_last)
    echo "pm_{$c}_{$tag} = $&pm"
    if pm < $pm_worst
      set pm_worst = "$&pm"
    end
  end

  * boost margins, outer state
  foreach k 1 2 3 4
    if $k = 1
      set node = gn1
    end
    if $k = 2
      set node = gn2
    end
    if $k = 3
      set node = gp1
    end
    if $k = 4
      set node = gp2
    end
    let tv = -{$p1}.v(xbo{$k}.xcore.{$node})/{$p1}.v(xbo{$k}.xcore.{$node}c)
    let ib = i(v.xbo{$k}.xcore.vb{$k})
    let ti = ib/(1-ib)
    let t = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac boost_ph_first find tph when tdb=0
    meas ac boost_ph_last find tph when tdb=0 cross=last
    let pm = 180 + min(boost_ph_first, boost_ph_last)
    echo "boost_pm_{$node}_{$tag} = $&pm"
    if pm < $boost_pm_worst
      set boost_pm_worst = "$&pm"
    end
  end

  * broken cores against the real one
  setplot $p4
  foreach k 1 2 3 4
    let tv = -({$p3}.v(dpbo{$k})-{$p3}.v(dnbo{$k}))/({$p3}.v(outpbo{$k})-{$p3}.v(outnbo{$k}))
    let id = i(v.xbo{$k}.xown.vip)-i(v.xbo{$k}.xown.vin)
    let ti = id/(2-id)
    let t = (tv*ti-1)/(tv+ti+2)
    let copy_error = 100*vecmax(mag(t/{$p2}.t_o-1))
    if copy_error > $copy_error_worst
      set copy_error_worst = "$&copy_error"
    end
  end

  * common-mode margins
  foreach c o m f
    let tv = -({$p3}.v(dp{$c})+{$p3}.v(dn{$c}))/({$p3}.v(outp{$c})+{$p3}.v(outn{$c}))
    let ic = i(v.x{$c}.xown.vip)+i(v.x{$c}.xown.vin)
    let ti = ic/(2-ic)
    let t = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac cm_ph_first find tph when tdb=0
    meas ac cm_ph_last find tph when tdb=0 cross=last
    let pm = 180 + min(cm_ph_first, cm_ph_last)
    echo "cm_pm_{$c}_{$tag} = $&pm"
    if pm < $cm_pm_worst
      set cm_pm_worst = "$&pm"
    end
  end
  destroy all
end

echo "a0_worst_db = $a0_worst"
echo "phase_margin_deg = $pm_worst"
echo "cm_phase_margin_deg = $cm_pm_worst"
echo "copy_error_pct = $copy_error_worst"
if $copy_error_worst < 1
  echo "boost_phase_margin_deg = $boost_pm_worst"
else
  echo "the broken-loop copy differs from opamp_core, so no boost margin is given"
end
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
