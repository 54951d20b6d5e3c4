* =============================================================================
* stage.sp  1.5-bit pipeline stage
* =============================================================================

.subckt stage VDDA VSSA INP INN OUTP OUTN VREFP VREFN VCM TAPH TAPL
+ PHS PHSB PHSE PHSEB PHA PHAB PD PDB PRESET PRESETB IBIAS DH DL

* Bias
Xbias  VDDA VSSA IBIAS PD PDB VCMI VCN VCP VBP bias

* Switched capacitors and DAC
Xmdac  VDDA VSSA INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCMI
+      PHS PHSB PHSE PHA PHAB DH DL mdac

* Op-amp
* SUMP feeds the inverting input, which closes the loop through Cf.
Xamp   VDDA VSSA SUMN SUMP OUTP OUTN VCM PHS PHSB PHA PHAB PRESET PRESETB PDB
+      VCMI VCN VCP VBP opamp

* Sub-ADC at +Vr/4 and -Vr/4
* The comparators fire as the early phase falls, together with the top
* plates. On PHSB they raced the previous stage's output, which collapses
* once its flip switch opens, and decided wrongly by more than the
* redundancy.
Xcmph  VDDA VSSA INP INN TAPH TAPL PHSEB PD DH comparator
Xcmpl  VDDA VSSA INP INN TAPL TAPH PHSEB PD DL comparator

.ends stage
