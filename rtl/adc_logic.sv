// =============================================================================
// adc_logic.sv  decision alignment and add-only code sum
// =============================================================================

`timescale 1ns / 1ps

module adc_logic #(
    parameter int WAKE_EDGES = 7
) (
    input  logic [16:0] din,
    output logic [8:0]  dout
);

    // Input map
    logic       clkd;
    logic       pds;
    logic [6:1] dh;
    logic [6:1] dl;
    logic [3:1] df;

    assign clkd = din[0];
    assign pds  = din[1];
    assign dh   = din[7:2];
    assign dl   = din[13:8];
    assign df   = din[16:14];

    // Stage digits
    logic [1:0] digit [1:7];

    always_comb begin
        for (int stage = 1; stage <= 6; stage++) begin
            digit[stage] = {1'b0, dh[stage]} + {1'b0, dl[stage]};
        end
        digit[7] = {1'b0, df[1]} + {1'b0, df[2]} + {1'b0, df[3]};
    end

    // Capture and alignment
    // Stage k decides half a period after stage k-1, so a CLKD edge sees
    // stage 1 three edges ahead of stages 6 and 7.
    logic [1:0] capture [1:7];
    logic [1:0] stage1_delay [1:3];
    logic [1:0] stage2_delay [1:2];
    logic [1:0] stage3_delay [1:2];
    logic [1:0] stage4_delay;
    logic [1:0] stage5_delay;

    always_ff @(posedge clkd or posedge pds) begin
        if (pds) begin
            for (int stage = 1; stage <= 7; stage++) capture[stage] <= '0;
            for (int tap = 1; tap <= 3; tap++) stage1_delay[tap] <= '0;
            for (int tap = 1; tap <= 2; tap++) stage2_delay[tap] <= '0;
            for (int tap = 1; tap <= 2; tap++) stage3_delay[tap] <= '0;
            stage4_delay <= '0;
            stage5_delay <= '0;
        end else begin
            for (int stage = 1; stage <= 7; stage++) capture[stage] <= digit[stage];
            stage1_delay[1] <= capture[1];
            stage1_delay[2] <= stage1_delay[1];
            stage1_delay[3] <= stage1_delay[2];
            stage2_delay[1] <= capture[2];
            stage2_delay[2] <= stage2_delay[1];
            stage3_delay[1] <= capture[3];
            stage3_delay[2] <= stage3_delay[1];
            stage4_delay    <= capture[4];
            stage5_delay    <= capture[5];
        end
    end

    // Add-only sum
    logic [8:0] sum;

    always_comb begin
        sum = 9'(stage1_delay[3]) * 9'd64
            + 9'(stage2_delay[2]) * 9'd32
            + 9'(stage3_delay[2]) * 9'd16
            + 9'(stage4_delay)    * 9'd8
            + 9'(stage5_delay)    * 9'd4
            + 9'(capture[6])      * 9'd2
            + 9'(capture[7]);
    end

    // Output register and wake count
    // VALID rises on CLKD edge WAKE_EDGES after PDS falls. The first code of a
    // sample taken after release comes on edge 5, and the wake runs had it
    // settled at every corner, so 7 leaves two edges of margin and still
    // raises VALID within 0.92 us of PD falling.
    logic [7:0] code;
    logic [3:0] edges_since_wake;
    logic       valid;

    always_ff @(posedge clkd or posedge pds) begin
        if (pds) begin
            code             <= '0;
            edges_since_wake <= '0;
            valid            <= 1'b0;
        end else begin
            code <= sum[7:0];
            if (edges_since_wake != 4'(WAKE_EDGES - 1)) edges_since_wake <= edges_since_wake + 4'd1;
            valid <= (edges_since_wake == 4'(WAKE_EDGES - 1));
        end
    end

    assign dout = {valid, code};

endmodule
