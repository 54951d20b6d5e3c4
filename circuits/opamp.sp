* =============================================================================
* opamp.sp  gain-boosted telescopic op-amp with switched-capacitor CMFB
* =============================================================================

* -----------------------------------------------------------------------------
* Amplifier core
* -----------------------------------------------------------------------------
* DP and DN are the cascode drains and LG the load gates. The stage reaches
* them only through the opamp wrapper at the end of this file. The loop
* testbench breaks the loop between DP/DN and the output network, so that the
* CMFB path and the path through Cf are both cut.
*
* Every cascode gate is driven by its own boost amplifier, which holds the
* cascode source at a reference copied from the bias block (RN for the NMOS
* side, RP for the PMOS side). VCN and VCP only feed these references.

.subckt opamp_core VDDA VSSA INP INN DP DN LG PRESET PDB VCMI VCN VCP VBP

* input pair, no tail
XM1   SN   INP    TAIL VSSA sg13_lv_nmos w=24.5u l=0.4u  ng=7   ; gm 0.56 mS at ss_hot, weak inversion
XM2   SP   INN    TAIL VSSA sg13_lv_nmos w=24.5u l=0.4u  ng=7   ; matched to XM1
XSW   TAIL PDB    VSSA VSSA sg13_lv_nmos w=14u   l=0.13u ng=4   ; min L breaks sleep path, 5 mV at 80 uA

* boosted cascodes
XC1   DN   GN1    SN   VSSA sg13_lv_nmos w=10.5u l=0.5u  ng=7   ; small gate, keeps beta x GBW and the boost loop fast
XC2   DP   GN2    SP   VSSA sg13_lv_nmos w=10.5u l=0.5u  ng=7   ; matched to XC1
XC3   DN   GP1    LN   VDDA sg13_lv_pmos w=84u   l=0.5u  ng=21  ; low Vsg leaves XBP1 its Vds at ss
XC4   DP   GP2    LP   VDDA sg13_lv_pmos w=84u   l=0.5u  ng=21  ; matched to XC3

* loads, gates driven by the CMFB
XL1   LN   LG     VDDA VDDA sg13_lv_pmos w=56u   l=0.6u  ng=14  ; near weak inversion, 0.16 V drop at tt
XL2   LP   LG     VDDA VDDA sg13_lv_pmos w=56u   l=0.6u  ng=14  ; matched to XL1
XLU   LG   PDB    VDDA VDDA sg13_lv_pmos w=0.5u  l=0.13u ng=1   ; loads off in sleep

* boost references, 1/8 copies of the bias replica branches
XRN1  VDDA VCN    RN   VSSA sg13_lv_nmos w=0.63u l=1u    ng=1   ; copy of XNB2, RN at the replica pair drain
XRN0  RN   VCMI   TAIL VSSA sg13_lv_nmos w=0.88u l=0.4u  ng=1   ; copy of XNB1, 1.25 uA
XRP1  RP   VBP    VDDA VDDA sg13_lv_pmos w=2u    l=0.6u  ng=1   ; copy of XPA1, RP at the replica load drain
XRP2  VSSA VCP    RP   VDDA sg13_lv_pmos w=1u    l=0.3u  ng=1   ; copy of XPA2

* NMOS cascode boost, PMOS input, one amplifier a side
* The input devices are short and narrow on purpose: their high Vsg puts the
* tail far enough above GN for the output to reach the cascode gate at ss.
XBN1  GN1  SN     BTN1 VDDA sg13_lv_pmos w=0.5u  l=0.3u  ng=1   ; output side senses SN
XBN2  MN1  RN     BTN1 VDDA sg13_lv_pmos w=0.5u  l=0.3u  ng=1   ; matched to XBN1
XBN3  GN1  MN1    VSSA VSSA sg13_lv_nmos w=2u    l=1u    ng=1   ; long L for gain
XBN4  MN1  MN1    VSSA VSSA sg13_lv_nmos w=2u    l=1u    ng=1   ; matched to XBN3
XBN5  BTN1 VBP    VDDA VDDA sg13_lv_pmos w=4u    l=0.6u  ng=1   ; 2.7 uA, sets the boost loop speed
XBN6  GN2  SP     BTN2 VDDA sg13_lv_pmos w=0.5u  l=0.3u  ng=1   ; as XBN1
XBN7  MN2  RN     BTN2 VDDA sg13_lv_pmos w=0.5u  l=0.3u  ng=1
XBN8  GN2  MN2    VSSA VSSA sg13_lv_nmos w=2u    l=1u    ng=1
XBN9  MN2  MN2    VSSA VSSA sg13_lv_nmos w=2u    l=1u    ng=1
XBN10 BTN2 VBP    VDDA VDDA sg13_lv_pmos w=4u    l=0.6u  ng=1

* PMOS cascode boost, NMOS input, one amplifier a side
* Minimum L gives the input devices the highest Vgs, so GP1 can sit below
* the tail by the 0.12 V that XBP1 needs at ss_hot. The tails return to TAIL,
* so XSW also breaks their sleep path.
XBP1  GP1  LN     BTP1 VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; output side senses LN
XBP2  MP1  RP     BTP1 VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; matched to XBP1
XBP3  GP1  MP1    VDDA VDDA sg13_lv_pmos w=2u    l=1u    ng=1   ; long L for gain
XBP4  MP1  MP1    VDDA VDDA sg13_lv_pmos w=2u    l=1u    ng=1   ; matched to XBP3
XBP5  BTP1 VCMI   TAIL VSSA sg13_lv_nmos w=1.75u l=0.4u  ng=1   ; 2.7 uA, sets the boost loop speed
XBP6  GP2  LP     BTP2 VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; as XBP1
XBP7  MP2  RP     BTP2 VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1
XBP8  GP2  MP2    VDDA VDDA sg13_lv_pmos w=2u    l=1u    ng=1
XBP9  MP2  MP2    VDDA VDDA sg13_lv_pmos w=2u    l=1u    ng=1
XBP10 BTP2 VCMI   TAIL VSSA sg13_lv_nmos w=1.75u l=0.4u  ng=1

* inputs to VCMI while PRESET is high, so that the pair carries its design
* current while the CMFB capacitors are preset
XIP   INP  PRESET VCMI VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; small, sits on the summing node
XIN   INN  PRESET VCMI VSSA sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; matched to XIP

.ends opamp_core

* -----------------------------------------------------------------------------
* Switched-capacitor CMFB
* -----------------------------------------------------------------------------
* The refresh capacitors sit across VCM and VBP whenever PHA is low (sampling,
* the non-overlap gaps, sleep and PRESET), so they are also preset for free.
* A brief overlap with the PHA switches at the phase edges only moves charge
* in proportion to the common-mode error, which the loop removes anyway.

.subckt opamp_cmfb VDDA VSSA OUTP OUTN LG VCM VBP PHA PHAB PRESET PRESETB

* coupling capacitors
XCCP  OUTP LG     cap_cmim w=4.1u l=4.1u                        ; 25 fF, small next to 0.5 pF load
XCCN  OUTN LG     cap_cmim w=4.1u l=4.1u                        ; matched to XCCP

* refresh capacitors
XCRP  RTP  RBP    cap_cmim w=4.1u l=4.1u                        ; Cr = Cc, halves the CM error each cycle
XCRN  RTN  RBN    cap_cmim w=4.1u l=4.1u                        ; matched to XCRP

* refresh switches, on while PHA is low
XR1N  RTP  PHAB   VCM  VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XR1P  RTP  PHA    VCM  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XR2N  RBP  PHAB   VBP  VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XR2P  RBP  PHA    VBP  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XR3N  RTN  PHAB   VCM  VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XR3P  RTN  PHA    VCM  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XR4N  RBN  PHAB   VBP  VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XR4P  RBN  PHA    VBP  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1

* sharing switches, on while PHA is high
XS1N  RTP  PHA    OUTP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1P  RTP  PHAB   OUTP VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XS2N  RBP  PHA    LG   VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2P  RBP  PHAB   LG   VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XS3N  RTN  PHA    OUTN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3P  RTN  PHAB   OUTN VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XS4N  RBN  PHA    LG   VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XS4P  RBN  PHAB   LG   VDDA sg13_lv_pmos w=1u   l=0.13u ng=1

* preset of Cc: outputs to VCM, load gates to the live VBP
XP1N  OUTP PRESET  VCM VSSA sg13_lv_nmos w=2u   l=0.13u ng=1   ; holds the output against pair mismatch
XP1P  OUTP PRESETB VCM VDDA sg13_lv_pmos w=4u   l=0.13u ng=1
XP2N  OUTN PRESET  VCM VSSA sg13_lv_nmos w=2u   l=0.13u ng=1
XP2P  OUTN PRESETB VCM VDDA sg13_lv_pmos w=4u   l=0.13u ng=1
XP3N  LG   PRESET  VBP VSSA sg13_lv_nmos w=1u   l=0.13u ng=1
XP3P  LG   PRESETB VBP VDDA sg13_lv_pmos w=2u   l=0.13u ng=1
.ends opamp_cmfb

* -----------------------------------------------------------------------------
* Op-amp
* -----------------------------------------------------------------------------
* PHS and PHSB are not used: refresh runs on the complement of PHA.

.subckt opamp VDDA VSSA INP INN OUTP OUTN VCM PHS PHSB PHA PHAB PRESET PRESETB PDB
+ VCMI VCN VCP VBP
XCORE VDDA VSSA INP INN OUTP OUTN LG PRESET PDB VCMI VCN VCP VBP opamp_core
XCMFB VDDA VSSA OUTP OUTN LG VCM VBP PHA PHAB PRESET PRESETB opamp_cmfb
.ends opamp
