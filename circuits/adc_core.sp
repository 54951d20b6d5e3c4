* =============================================================================
* adc_core.sp  8-bit pipelined converter macro
* =============================================================================

.include stage.sp
.include flash.sp

.subckt adc_core VDDA VSSA VINP VINN VREFP VREFN VCM IBIAS CLK PD
+ DH1 DH2 DH3 DH4 DH5 DH6 DL1 DL2 DL3 DL4 DL5 DL6 DF1 DF2 DF3 CLKD PDS

* Clocks and sleep
Xphase VDDA VSSA CLK PD PDB PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+      CLKD PDS PRESET PRESETB phasegen

* Bias and thresholds
Xsplit VDDA VSSA IBIAS PD PDB IB1 IB2 IB3 IB4 IB5 IB6 bias_split
Xladder VDDA VSSA VREFP VREFN PD PDB T50 T55 T60 T65 T70 ladder

* Pipeline
* Odd stages sample on PH1 and even stages on PH2.
Xs1 VDDA VSSA VINP VINN R1P R1N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E PH1EB PH2 PH2B PD PDB PRESET PRESETB IB1 DH1 DL1 stage
Xs2 VDDA VSSA R1P R1N R2P R2N VREFP VREFN VCM T65 T55
+   PH2 PH2B PH2E PH2EB PH1 PH1B PD PDB PRESET PRESETB IB2 DH2 DL2 stage
Xs3 VDDA VSSA R2P R2N R3P R3N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E PH1EB PH2 PH2B PD PDB PRESET PRESETB IB3 DH3 DL3 stage
Xs4 VDDA VSSA R3P R3N R4P R4N VREFP VREFN VCM T65 T55
+   PH2 PH2B PH2E PH2EB PH1 PH1B PD PDB PRESET PRESETB IB4 DH4 DL4 stage
Xs5 VDDA VSSA R4P R4N R5P R5N VREFP VREFN VCM T65 T55
+   PH1 PH1B PH1E PH1EB PH2 PH2B PD PDB PRESET PRESETB IB5 DH5 DL5 stage
Xs6 VDDA VSSA R5P R5N R6P R6N VREFP VREFN VCM T65 T55
+   PH2 PH2B PH2E PH2EB PH1 PH1B PD PDB PRESET PRESETB IB6 DH6 DL6 stage
Xflash VDDA VSSA R6P R6N VCM T50 T60 T70
+      PH1 PH1B PH1E PH1EB PD DF1 DF2 DF3 flash

* Reference and common-mode decoupling
* Each Cs draws up to 60 fC from a reference at the start of amplification;
* 4 pF holds the kick near 15 mV, and the 50 ohm source clears it in ns.
Xdrefp1 VREFP VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdrefp2 VREFP VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdrefp3 VREFP VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdrefp4 VREFP VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdrefn1 VREFN VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdrefn2 VREFN VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdrefn3 VREFN VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdrefn4 VREFN VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdvcm1  VCM   VSSA cap_cmim w=26u l=26u   ; 1 pF
Xdvcm2  VCM   VSSA cap_cmim w=26u l=26u   ; 1 pF

* Wiring
Xwvinp  VINP  VSSA cparasitic c=30f       ; pin to stage 1
Xwvinn  VINN  VSSA cparasitic c=30f
Xwr1p   R1P   VSSA cparasitic c=20f       ; stage to stage
Xwr1n   R1N   VSSA cparasitic c=20f
Xwr2p   R2P   VSSA cparasitic c=20f
Xwr2n   R2N   VSSA cparasitic c=20f
Xwr3p   R3P   VSSA cparasitic c=20f
Xwr3n   R3N   VSSA cparasitic c=20f
Xwr4p   R4P   VSSA cparasitic c=20f
Xwr4n   R4N   VSSA cparasitic c=20f
Xwr5p   R5P   VSSA cparasitic c=20f
Xwr5n   R5N   VSSA cparasitic c=20f
Xwr6p   R6P   VSSA cparasitic c=20f
Xwr6n   R6N   VSSA cparasitic c=20f

.ends adc_core
