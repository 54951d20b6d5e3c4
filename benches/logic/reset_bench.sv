// =============================================================================
// reset_bench.sv  unknown outputs of adc_logic after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD_NS      = 100.0;
    localparam int  RESET_EDGES    = 3;
    localparam int  FIXED_EDGES    = 12;
    localparam int  CHANGING_EDGES = 24;

    // Every input is unknown until the first reset.
    logic       clkd = 1'bx;
    logic       pds  = 1'bx;
    logic [6:1] dh   = 'x;
    logic [6:1] dl   = 'x;
    logic [3:1] df   = 'x;
    logic [8:0] dout;

    adc_logic dut (
        .din  ({df, dl, dh, pds, clkd}),
        .dout (dout)
    );

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int unknown_outputs = 0;
    int checks          = 0;

    task automatic check_outputs();
        checks++;
        for (int position = 0; position < $bits(dout); position++)
            if (dout[position] !== 1'b0 && dout[position] !== 1'b1) unknown_outputs++;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    int unsigned state = 32'd1;

    task automatic new_decisions();
        state = state * 32'd1664525 + 32'd1013904223;
        dh = state[13:8];
        dl = state[19:14] | state[13:8];
        df = state[22:20];
    endtask

    task automatic clock_edges(int count, bit changing);
        repeat (count) begin
            #(PERIOD_NS / 2);
            clkd = 1'b1;
            #1.0;
            check_outputs();
            #(PERIOD_NS / 4 - 1.0);
            if (changing) new_decisions();
            #(PERIOD_NS / 4);
            clkd = 1'b0;
        end
    endtask

    // PDS rises between CLKD edges and falls just after a CLKD fall, as it
    // does in the macro.
    task automatic reset(bit changing);
        #(PERIOD_NS / 4);
        pds = 1'b1;
        #1.0;
        check_outputs();
        #(PERIOD_NS / 4 - 1.0);
        clock_edges(RESET_EDGES, changing);
        #1.0;
        pds = 1'b0;
        #1.0;
        check_outputs();
    endtask

    initial begin
        #(PERIOD_NS);
        clkd = 1'b0;
        repeat (2) begin
            #(PERIOD_NS / 2) clkd = 1'b1;
            #(PERIOD_NS / 2) clkd = 1'b0;
        end

        dh = 6'b000111;
        dl = 6'b011111;
        df = 3'b011;
        reset(1'b0);
        clock_edges(FIXED_EDGES, 1'b0);
        clock_edges(CHANGING_EDGES, 1'b1);

        reset(1'b1);
        clock_edges(CHANGING_EDGES, 1'b1);

        $display("reset: %0d checks of %0d output bits", checks, $bits(dout));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
