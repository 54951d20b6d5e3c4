* =============================================================================
* logic.sp  adc_logic through d_cosim, with bridges and code readout
* =============================================================================

.model adc_logic d_cosim simulation="$ROOT/build/logic/adc_logic.so"
.model to_digital adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}
.model to_analog dac_bridge out_low=0 out_high=1

* Bridges and logic
Abridge_in [CLKD PDS DH1 DH2 DH3 DH4 DH5 DH6 DL1 DL2 DL3 DL4 DL5 DL6 DF1 DF2 DF3]
+          [d_clkd d_pds d_dh1 d_dh2 d_dh3 d_dh4 d_dh5 d_dh6 d_dl1 d_dl2 d_dl3 d_dl4 d_dl5 d_dl6 d_df1 d_df2 d_df3]
+          to_digital

* d_cosim takes a vector port most significant bit first.
Alogic [d_df3 d_df2 d_df1 d_dl6 d_dl5 d_dl4 d_dl3 d_dl2 d_dl1 d_dh6 d_dh5 d_dh4 d_dh3 d_dh2 d_dh1 d_pds d_clkd]
+      [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+      adc_logic

Abridge_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid]
+           [code0 code1 code2 code3 code4 code5 code6 code7 VALID]
+           to_analog

Bcode code 0 V = v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)
+              + 16 * v(code4) + 32 * v(code5) + 64 * v(code6) + 128 * v(code7)
