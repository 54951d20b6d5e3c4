* =============================================================================
* flash.sp  2-bit flash behind a dummy seventh-stage load
* =============================================================================

.subckt flash VDDA VSSA INP INN VCM T50 T60 T70
+ PH1 PH1B PH1E PH1EB PD DF1 DF2 DF3

* -----------------------------------------------------------------------------
* Dummy load
* -----------------------------------------------------------------------------
* The sampling network of a seventh stage, so that stage 6 sees the load of
* every other stage while it amplifies. Only its input network is built: the
* bottom plates hold their sample between the PH1 pulses instead of going to
* a DAC level, which draws about the same charge from stage 6 as a real stage
* without the DAC decode, flip and middle switches.
XBIP   VDDA VSSA INP  BSP  BFP  PH1  PH1B  bootswitch wsw=6u   wcb=11u  ; as in the mdac
XBIN   VDDA VSSA INN  BSN  BFN  PH1  PH1B  bootswitch wsw=6u   wcb=11u  ; as in the mdac
XBTP   VDDA VSSA VCM  SUMP SUMN PH1E PH1EB bootswitch wsw=1.5u wcb=8u   ; top plates, bootstrapped since VCM is too high for a plain NMOS

XCSP   SUMP BSP  cap_cmim w=10u l=10u                           ; Cs
XCFP   SUMP BFP  cap_cmim w=10u l=10u                           ; Cf
XCSN   SUMN BSN  cap_cmim w=10u l=10u                           ; Cs, N side
XCFN   SUMN BFN  cap_cmim w=10u l=10u                           ; Cf, N side
XPSP   BSP  VSSA cparasitic c=7.5f                              ; bottom plate, 5 %
XPFP   BFP  VSSA cparasitic c=7.5f
XPSN   BSN  VSSA cparasitic c=7.5f
XPFN   BFN  VSSA cparasitic c=7.5f

* -----------------------------------------------------------------------------
* Comparators at -Vr/2, 0 and +Vr/2
* -----------------------------------------------------------------------------
Xcmp1  VDDA VSSA INP INN T50 T70 PH1EB PD DF1 comparator
Xcmp2  VDDA VSSA INP INN T60 T60 PH1EB PD DF2 comparator
Xcmp3  VDDA VSSA INP INN T70 T50 PH1EB PD DF3 comparator

.ends flash
