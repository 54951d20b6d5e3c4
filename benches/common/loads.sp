* =============================================================================
* loads.sp  decision and clock loads of the logic inputs
* =============================================================================

* Decision loads
Cdh1 DH1 0 20f
Cdh2 DH2 0 20f
Cdh3 DH3 0 20f
Cdh4 DH4 0 20f
Cdh5 DH5 0 20f
Cdh6 DH6 0 20f
Cdl1 DL1 0 20f
Cdl2 DL2 0 20f
Cdl3 DL3 0 20f
Cdl4 DL4 0 20f
Cdl5 DL5 0 20f
Cdl6 DL6 0 20f
Cdf1 DF1 0 20f
Cdf2 DF2 0 20f
Cdf3 DF3 0 20f
Cclkd CLKD 0 20f
Cpds PDS 0 20f
