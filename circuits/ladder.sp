* =============================================================================
* ladder.sp  reference ladder with decoupled threshold taps
* =============================================================================

.subckt ladder VDDA VSSA VREFP VREFN PD PDB T50 T55 T60 T65 T70

* -----------------------------------------------------------------------------
* End switches
* -----------------------------------------------------------------------------
Xsw_top top PD  VREFP VDDA sg13_lv_pmos w=32u l=0.13u ng=8 ; min L to open in sleep, about 150 ohm at ss_cold
Xsw_bot bot PDB VREFN VSSA sg13_lv_nmos w=12u l=0.13u ng=4 ; min L to open in sleep, about 150 ohm at ss_cold

* -----------------------------------------------------------------------------
* String, 2.5 kohm a segment
* -----------------------------------------------------------------------------
* The end segments are shortened by the typical switch resistance (155 ohm)
* to keep the taps centred.
Xr1 bot T45 VSSA rppd w=1u l=8.86u b=0 ; 2.5 kohm less the switch
Xr2 T45 T50 VSSA rppd w=1u l=9.46u b=0 ; 2.5 kohm, 20 uA through the string
Xr3 T50 T55 VSSA rppd w=1u l=9.46u b=0 ; as Xr2
Xr4 T55 T60 VSSA rppd w=1u l=9.46u b=0 ; as Xr2
Xr5 T60 T65 VSSA rppd w=1u l=9.46u b=0 ; as Xr2
Xr6 T65 T70 VSSA rppd w=1u l=9.46u b=0 ; as Xr2
Xr7 T70 T75 VSSA rppd w=1u l=9.46u b=0 ; as Xr2
Xr8 T75 top VSSA rppd w=1u l=8.86u b=0 ; as Xr1

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------
* The bottom plates sit on VSSA, so their parasitic is shorted and not
* drawn. The flash taps T50 and T70 were left bare at first, and the kick of
* the outer flash comparators moved their thresholds from +-200 mV to
* +-127 mV at the decision. T60 feeds both inputs of its comparator, so its
* kick is common mode and it stays bare.
Xdec55 T55 VSSA cap_cmim w=31.6u l=31.6u ; 1.5 pF, holds the kick of six comparators
Xdec65 T65 VSSA cap_cmim w=31.6u l=31.6u ; as Xdec55
Xdec50 T50 VSSA cap_cmim w=31.6u l=31.6u ; as Xdec55, for one flash comparator
Xdec70 T70 VSSA cap_cmim w=31.6u l=31.6u ; as Xdec50

* -----------------------------------------------------------------------------
* Wiring
* -----------------------------------------------------------------------------
Xwire55 T55 VSSA cparasitic c=100f ; route along six stages
Xwire65 T65 VSSA cparasitic c=100f ; as Xwire55
Xwire50 T50 VSSA cparasitic c=20f  ; route to the flash
Xwire60 T60 VSSA cparasitic c=20f  ; as Xwire50
Xwire70 T70 VSSA cparasitic c=20f  ; as Xwire50

.ends ladder
