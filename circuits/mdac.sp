* =============================================================================
* mdac.sp  flip-around switched-capacitor network and three-level DAC
* =============================================================================

.subckt mdac VDDA VSSA INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCMI
+ PHS PHSB PHSE PHA PHAB DH DL

* -----------------------------------------------------------------------------
* Capacitor array
* -----------------------------------------------------------------------------
XCSP   SUMP BSP  cap_cmim w=10u l=10u                           ; Cs, 150 fF
XCFP   SUMP BFP  cap_cmim w=10u l=10u                           ; Cf, equal to Cs for a gain of 2
XCSN   SUMN BSN  cap_cmim w=10u l=10u                           ; Cs, N side
XCFN   SUMN BFN  cap_cmim w=10u l=10u                           ; Cf, N side
XDM1   VSSA VSSA cap_cmim w=10u l=10u                           ; array dummy
XDM2   VSSA VSSA cap_cmim w=10u l=10u                           ; array dummy
XDM3   VSSA VSSA cap_cmim w=10u l=10u                           ; array dummy
XDM4   VSSA VSSA cap_cmim w=10u l=10u                           ; array dummy

* -----------------------------------------------------------------------------
* Sampling
* -----------------------------------------------------------------------------
* The top plates open on PHSE, ahead of the bottom plates. They sit at VCMI,
* so plain NMOS switches see a fixed gate drive and inject the same charge
* on both sides whatever the input.
XBIP   VDDA VSSA INP  BSP  BFP  PHS  PHSB  bootswitch wsw=6u   wcb=11u  ; ron <= 400 ohm
XBIN   VDDA VSSA INN  BSN  BFN  PHS  PHSB  bootswitch wsw=6u   wcb=11u  ; ron <= 400 ohm
XTPP   SUMP PHSE VCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=2       ; 0.8 V of Vgs at VCMI, about 1 kohm at ss_cold
XTPN   SUMN PHSE VCMI VSSA sg13_lv_nmos w=2u l=0.13u ng=2       ; matched to XTPP

* Holds the op-amp outputs together while the loop is open.
XSON   OUTP PHS  OUTN VSSA sg13_lv_nmos w=1u l=0.5u            ; long L for low threshold at 0.6 V
XSOP   OUTP PHSB OUTN VDDA sg13_lv_pmos w=1u l=0.5u            ; long L for low threshold at 0.6 V

* -----------------------------------------------------------------------------
* Flip switches
* -----------------------------------------------------------------------------
* The boosted gate starts each amplification at 0 V, so every fF of wiring
* on it takes 7 mV to 10 mV of drive at ss and 0 C. 250 fF keeps 0.79 V of
* drive on the drawn stage with the output at 0.8 V and fast capacitors,
* which holds the switch within 1.5 kohm.
XBFP   VDDA VSSA OUTP BFP  BFP  PHA  PHAB  bootswitch wsw=1.5u wcb=13u  ; two halves, 3 um in all
XBFN   VDDA VSSA OUTN BFN  BFN  PHA  PHAB  bootswitch wsw=1.5u wcb=13u  ; two halves, 3 um in all

* -----------------------------------------------------------------------------
* DAC decode
* -----------------------------------------------------------------------------
* In sleep O, Z and one of DHB/DLB sit low, so the inverters are built from
* devices with an L = 0.25 um PMOS: at ff_hot and full Vds it leaks a sixth of
* the minimum-length one, for 20 ps more on the rising edge.
* The outer states (O) and the middle state (Z) lock each other out: each
* enable waits until the other is low at its last stage.  ZOFF adds two
* gate delays for the bootstrapped middle switch to discharge.
XIDHN  DHB  DH   VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u         ; inverters with long-L PMOS, see above
XIDHP  DHB  DH   VDDA VDDA sg13_lv_pmos w=1.12u l=0.25u
XIDLN  DLB  DL   VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
XIDLP  DLB  DL   VDDA VDDA sg13_lv_pmos w=1.12u l=0.25u
XEQ1N  EQ   DL   DH   VSSA sg13_lv_nmos w=0.5u l=0.13u         ; EQ = DH when DL = 1
XEQ1P  EQ   DLB  DH   VDDA sg13_lv_pmos w=0.5u l=0.13u         ; EQ = DH when DL = 1
XEQ2N  EQ   DLB  DHB  VSSA sg13_lv_nmos w=0.5u l=0.13u         ; EQ = not DH when DL = 0
XEQ2P  EQ   DL   DHB  VDDA sg13_lv_pmos w=0.5u l=0.13u         ; EQ = not DH when DL = 0
XINEN  NE   EQ   VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
XINEP  NE   EQ   VDDA VDDA sg13_lv_pmos w=1.12u l=0.25u

XNO    OB   PHA  EQ   ZOFF VDDA VSSA sg13g2_nand3_1                ; outer enable
XION   O    OB   VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
XIOP   O    OB   VDDA VDDA sg13_lv_pmos w=1.12u l=0.25u
XIOO   OOFF O    VDDA VSSA sg13g2_inv_1                          ; high once the outer gates are low
XNZ    ZB   PHA  NE   OOFF VDDA VSSA sg13g2_nand3_1                ; middle enable
XIZN   Z    ZB   VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
XIZP   Z    ZB   VDDA VDDA sg13_lv_pmos w=1.12u l=0.25u
XIZO   ZOFF Z    VDDA VSSA sg13g2_inv_1                          ; delay for the ZG discharge

* -----------------------------------------------------------------------------
* Reference switches
* -----------------------------------------------------------------------------
* Each plate has a PMOS to VREFP and an NMOS to VREFN driven by a NAND and a
* NOR on the same data input.  The PMOS is off above about 0.4 V on its gate
* and the NMOS is off below about 0.8 V, so the pair cannot conduct together
* while DH changes.  Each switch turns off through the parallel (faster) half
* of its NAND or NOR and turns on through the series half.
XGPP   GPP  O    DH   VDDA VSSA sg13g2_nand2_1                     ; drives 8 um, 0.2 ns edges
XGPN   GPN  OB   DH   VDDA VSSA sg13g2_nor2_1                      ; drives 6 um, 0.2 ns edges
XGNP   GNP  O    DHB  VDDA VSSA sg13g2_nand2_1                     ; as XGPP
XGNN   GNN  OB   DHB  VDDA VSSA sg13g2_nor2_1                      ; as XGPN

XSPP   BSP  GPP  VREFP VDDA sg13_lv_pmos w=8u l=0.13u ng=2     ; 1 kohm at 0.8 V, ss_cold
XSPN   BSP  GPN  VREFN VSSA sg13_lv_nmos w=6u l=0.13u ng=2     ; 1.2 kohm at 0.4 V, ss_cold
XSNP   BSN  GNP  VREFP VDDA sg13_lv_pmos w=8u l=0.13u ng=2     ; as XSPP
XSNN   BSN  GNN  VREFN VSSA sg13_lv_nmos w=6u l=0.13u ng=2     ; as XSPN

* -----------------------------------------------------------------------------
* Middle switch
* -----------------------------------------------------------------------------
* The bootstrap rests on VREFP rather than on a plate, because charging its
* capacitor from the floating plates would pull their common mode down.  With
* the plates near 0.6 V the gate drive is VDDA + 0.2 V at most.
XSZ    BSP  ZG   BSN  VSSA sg13_lv_nmos w=3u l=0.13u ng=2      ; 1 kohm at 0.8 V, ss_cold
XZCB   ZT   ZBB  cap_cmim w=9u l=9u                             ; 120 fF, boost about 0.85 VDDA
XZMCB  ZBB  ZB   VSSA VSSA sg13_lv_nmos w=1u l=0.13u           ; bottom plate to VSSA
XZMCT  VDDA ZG   ZT   ZT   sg13_lv_pmos w=2u l=0.13u           ; top plate to VDDA
XZMTG  ZG   ZX   ZT   ZT   sg13_lv_pmos w=2u l=0.25u           ; top plate onto ZG, long L cuts its off-state leak
XZMBI  ZBB  ZG   VREFP VSSA sg13_lv_nmos w=1u l=0.13u           ; bottom plate onto VREFP
XZMBS  ZBB  Z    VREFP VSSA sg13_lv_nmos w=0.3u l=0.5u          ; starts the bottom plate
XZMX1  ZX   Z    ZXS  VSSA sg13_lv_nmos w=1u l=0.13u           ; holds XZMTG gate at the bottom plate
XZMX1S ZXS  Z    ZBB  VSSA sg13_lv_nmos w=1u l=0.13u           ; stacked with XZMX1 for sleep leakage
XZMX2  ZX   Z    VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u         ; turns XZMTG off
XZMDC  ZG   VDDA ZD   VSSA sg13_lv_nmos w=1u l=0.13u           ; cascode on the discharge path
XZMDN  ZD   ZB   VSSA VSSA sg13_lv_nmos w=1u l=0.13u           ; discharge

.ends mdac
