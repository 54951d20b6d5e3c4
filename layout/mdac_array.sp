* =============================================================================
* mdac_array.sp  MDAC capacitor array, as drawn for LVS
* =============================================================================
* The array is drawn as 16 units of 5 um x 5 um in a ring of 20 dummies. LVS
* merges the parallel units, so each capacitor is written here as one device
* of the summed area, the same as in the MDAC.

.subckt mdac_array SUMP SUMN BSP BFP BSN BFN VSSA
XCSP   SUMP BSP  cap_cmim w=10u l=10u
XCFP   SUMP BFP  cap_cmim w=10u l=10u
XCSN   SUMN BSN  cap_cmim w=10u l=10u
XCFN   SUMN BFN  cap_cmim w=10u l=10u
.ends mdac_array
