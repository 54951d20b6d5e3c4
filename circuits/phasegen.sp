* =============================================================================
* phasegen.sp  clock gating, wake-up counter and two-phase clocks
* =============================================================================

.subckt phasegen VDDA VSSA CLK PD PDB PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+ CLKD PDS PRESET PRESETB

* -----------------------------------------------------------------------------
* Power-down and clock gate
* -----------------------------------------------------------------------------
* The counter reset and the gate enable come from their own light inverters,
* so the enable follows the reset by a buffer delay whatever the load on the
* PDB pin. An edge made by the gate itself (PD falling while CLK is high) is
* then always counted.
Xpdb    PDB    PD     VDDA VSSA sg13g2_inv_2               ; 1.8 pF, 4 ns to 8 ns rise, short against bias settling
Xrst    rstb   PD     VDDA VSSA sg13g2_inv_1               ; counter reset and PRESET logic
Xen     en     rstb   VDDA VSSA sg13g2_buf_1               ; gate opens after the reset is released
Xgate   ckb    CLK en VDDA VSSA sg13g2_nand2_1             ; CLK on the input next to the output
Xck     ck     ckb    VDDA VSSA sg13g2_inv_1               ; two flops and a NAND3

* -----------------------------------------------------------------------------
* Wake-up counter
* -----------------------------------------------------------------------------
* Gray sequence 00, 10, 11, 01 on the gated clock, held at 01. One bit
* changes an edge, so the decode of 01 cannot glitch.
Xcnta   qa         ck qbn  rstb VDDA VSSA sg13g2_dfrbpq_1  ; a takes not b
Xcntb   qb  qbn    ck nb   rstb VDDA VSSA sg13g2_dfrbp_1   ; b takes a or b
Xcntd   nb  qa qb           VDDA VSSA sg13g2_or2_1         ; a or b
Xdone   run qa qbn          VDDA VSSA sg13g2_nor2_1        ; high once the count reaches 01
Xpds    PDS run             VDDA VSSA sg13g2_inv_1         ; 20 fF

* PRESET is a NOR on PD so that no PMOS stands off alone in sleep.
Xpreb   PRESETB rstb PDS    VDDA VSSA sg13g2_nand2_2       ; 0.15 pF, not timed
Xpre    PRESET  PD run      VDDA VSSA sg13g2_nor2_1        ; 0.1 pF, not timed

* -----------------------------------------------------------------------------
* Non-overlapping phases
* -----------------------------------------------------------------------------
* Each phase waits for the complement pin of the other, so the gap holds at
* the loaded pins. An RC of about 0.5 ns on the phase request sets the early
* lead and most of the gap, and it spreads less over the corners than a
* gate delay would.
Xn1     n1     ck  run PH2B VDDA VSSA sg13g2_nand3_1       ; PH1 waits for PH2B
Xr1     n1     dn1    VSSA rppd w=0.5u l=28.7u b=0         ; 15 kohm
Xc1     dn1    VSSA cap_cmim w=4.5u l=4.5u                 ; 30 fF, bottom plate on VSSA
Xi1p    d1     dn1    VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u ; off in sleep, kept small
Xi1n    d1     dn1    VSSA VSSA sg13_lv_nmos w=1.48u l=0.13u ; ends PH1B low quickly
Xb1     d1n    d1     VDDA VSSA sg13g2_inv_2               ; high in sleep, drives PH1
Xe1     e1     n1 PH1B    VDDA VSSA sg13g2_nor2_1          ; falls with n1, rises after PH1B falls

Xn2     n2     ckb run PH1B VDDA VSSA sg13g2_nand3_1       ; PH2 waits for PH1B
Xr2     n2     dn2    VSSA rppd w=0.5u l=28.7u b=0         ; as Xr1
Xc2     dn2    VSSA cap_cmim w=4.5u l=4.5u                 ; as Xc1
Xi2p    d2     dn2    VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u ; as Xi1p
Xi2n    d2     dn2    VSSA VSSA sg13_lv_nmos w=1.48u l=0.13u ; as Xi1n
Xb2     d2n    d2     VDDA VSSA sg13g2_inv_2               ; as Xb1
Xe2     e2     n2 PH2B    VDDA VSSA sg13g2_nor2_1          ; as Xe1

* -----------------------------------------------------------------------------
* Phase drivers
* -----------------------------------------------------------------------------
* Inverting drivers only, since a buffer leaves a second PMOS off in sleep.
* PH1 and PH2 are low in sleep, so their PMOS is the largest leak of the
* block and is sized for a 0.45 ns rise at ss_hot and no more. PH1EB and
* PH2EB wait for their early phase to fall, so the flash's bootstrapped
* top-plate switch never sees ON and ONB high together. They also clock the
* comparators, which must decide while the previous stage still holds its
* residue in closed loop.
Xph1p   PH1    d1n VDDA VDDA sg13_lv_pmos w=7.7u l=0.13u ng=6 ; 0.3 pF with routing, 0.45 ns rise
Xph1n   PH1    d1n VSSA VSSA sg13_lv_nmos w=4.4u l=0.13u ng=4 ; on in sleep
Xph1b   PH1B   d1  VDDA VSSA sg13g2_inv_8                  ; 0.3 pF with routing
Xph1e   PH1E   e1  VDDA VSSA sg13g2_buf_1                  ; 40 fF
Xph1eo  eo1    e1 PH1E VDDA VSSA sg13g2_or2_1              ; PH1EB rises only after PH1E falls
Xph1eb  PH1EB  eo1    VDDA VSSA sg13g2_inv_8               ; clocks nine comparators, 0.2 pF
Xph2p   PH2    d2n VDDA VDDA sg13_lv_pmos w=7.7u l=0.13u ng=6 ; as Xph1p
Xph2n   PH2    d2n VSSA VSSA sg13_lv_nmos w=4.4u l=0.13u ng=4 ; as Xph1n
Xph2b   PH2B   d2  VDDA VSSA sg13g2_inv_8                  ; as Xph1b
Xph2e   PH2E   e2  VDDA VSSA sg13g2_buf_1                  ; 40 fF
Xph2eo  eo2    e2 PH2E VDDA VSSA sg13g2_or2_1              ; as Xph1eo
Xph2eb  PH2EB  eo2    VDDA VSSA sg13g2_inv_8               ; clocks six comparators

* -----------------------------------------------------------------------------
* Wiring
* -----------------------------------------------------------------------------
* Routing to three stages and the flash, taken as 30 % of the gate load
Xwph1   PH1    VSSA cparasitic c=60f
Xwph1b  PH1B   VSSA cparasitic c=60f
Xwph2   PH2    VSSA cparasitic c=60f
Xwph2b  PH2B   VSSA cparasitic c=60f
Xwph1e  PH1E   VSSA cparasitic c=8f
Xwph1eb PH1EB  VSSA cparasitic c=40f
Xwph2e  PH2E   VSSA cparasitic c=8f
Xwph2eb PH2EB  VSSA cparasitic c=30f
Xwpdb   PDB    VSSA cparasitic c=100f
Xwpre   PRESET VSSA cparasitic c=20f
Xwpreb  PRESETB VSSA cparasitic c=35f

* -----------------------------------------------------------------------------
* Logic clock
* -----------------------------------------------------------------------------
* e2 charges 200 fF through 60 kohm, and CLKD rises when the ramp crosses
* the buffer threshold. n2 empties the capacitor as soon as PH2 ends and
* holds it empty in sleep, so only the rising ramp is slow.
Xrd     e2     xd     VSSA rppd w=0.5u l=116u b=0          ; 60 kohm
Xcd     xd     VSSA cap_cmim w=11.5u l=11.5u               ; 200 fF, bottom plate on VSSA
Xcdn    xd     n2     VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ; fast reset of the ramp
Xclkd   CLKD   xd     VDDA VSSA sg13g2_buf_1               ; 20 fF

.ends phasegen
