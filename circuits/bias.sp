* =============================================================================
* bias.sp  op-amp cascode bias and input common-mode replica
* =============================================================================
* Every branch carries 10 uA against 35 uA in each op-amp half, and every
* replica device has the finger width of its op-amp device and 2/7 of its
* fingers.

.subckt bias VDDA VSSA IIN PD PDB VCMI VCN VCP VBP

* -----------------------------------------------------------------------------
* PMOS load and cascode bias, driven by IIN
* -----------------------------------------------------------------------------
XPA1  SA   VBP  VDDA VDDA sg13_lv_pmos w=16u  l=0.6u  ng=4   ; load replica
XPA2  VBP  VCP  SA   VDDA sg13_lv_pmos w=8u   l=0.3u  ng=2   ; cascode replica
XRA   VBP  VCP  VSSA rppd w=0.5u l=41u b=0                   ; 21 kohm, load Vds 0.15 V with fast rppd at 100 C
XRB   VCP  IIN  VSSA rppd w=1u   l=1u  b=0                   ; joins the input to the VCP line

* -----------------------------------------------------------------------------
* Input common-mode replica
* -----------------------------------------------------------------------------
XPB1  SB   VBP  VDDA VDDA sg13_lv_pmos w=16u  l=0.6u  ng=4   ; 10 uA copy
XPB2  VCMI VCP  SB   VDDA sg13_lv_pmos w=8u   l=0.3u  ng=2
XNB2  VCMI VCN  DB   VSSA sg13_lv_nmos w=5u   l=1u    ng=2   ; cascode replica
XNB1  DB   VCMI TB   VSSA sg13_lv_nmos w=7u   l=0.4u  ng=2   ; input replica, gate settles at VCMI
XNB0  TB   PDB  VSSA VSSA sg13_lv_nmos w=4u   l=0.13u ng=2   ; sleep switch replica

* The top-plate reset switches of the MDAC and the input preset switches of
* the op-amp kick VCMI at every edge, and its own node impedance is only
* 1/gm of XNB1, so it is decoupled. The kick capacitor from PDB puts most of
* the wake step on the decoupling capacitor at once.
XCDM  VCMI VSSA cap_cmim w=16.3u l=16.3u                      ; 400 fF, 5 ns recovery
XCKM  VCMI PDB  cap_cmim w=7.3u  l=7.3u                       ; 80 fF, about 80% of the wake step

* -----------------------------------------------------------------------------
* NMOS cascode bias
* -----------------------------------------------------------------------------
XPC1  SC   VBP  VDDA VDDA sg13_lv_pmos w=16u  l=0.6u  ng=4   ; 10 uA copy
XPC2  VCN  VCP  SC   VDDA sg13_lv_pmos w=8u   l=0.3u  ng=2
XNC1  VCN  VCN  RC   VSSA sg13_lv_nmos w=5u   l=1u    ng=2   ; cascode replica, diode
XRC   RC   TC   VSSA rppd w=0.5u l=36u b=0                   ; 19 kohm, input pair Vds near 0.19 V
XNC0  TC   PDB  VSSA VSSA sg13_lv_nmos w=2u   l=0.13u ng=1   ; min L, breaks sleep path

* -----------------------------------------------------------------------------
* Sleep and wake
* -----------------------------------------------------------------------------
* The kick capacitors move each gate line most of the way from its off rail
* when PD falls, so that the 10 uA branches only finish the step. Each is sized
* for about 80% of the step at tt, including the op-amp load gates that PRESET
* puts on VBP.
XKBP  VBP  PD   cap_cmim w=11.3u l=11.3u                      ; 190 fF
XKCP  VCP  PD   cap_cmim w=7.3u  l=7.3u                       ; 80 fF, keeps VCP in step with VBP
XKCN  VCN  PDB  cap_cmim w=9.3u  l=9.3u                       ; 130 fF
XSBP  VBP  PDB  VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1   ; PMOS gates to VDDA, VCP follows through XRA
XSCN  VCN  PD   VSSA VSSA sg13_lv_nmos w=1u   l=0.13u ng=1
XSCM  VCMI PD   VSSA VSSA sg13_lv_nmos w=1u   l=0.13u ng=1

.ends bias
