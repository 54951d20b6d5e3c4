// =============================================================================
// logic_bench.sv  self-checking bench of adc_logic inside the model
// =============================================================================

`timescale 1ns / 1ps

module logic_bench;

    // -------------------------------------------------------------------------
    // Expected behaviour
    // -------------------------------------------------------------------------
    // The code registered on a CLKD edge is that of the stage 1 sample taken
    // just ahead of the edge LATENCY_EDGES earlier. VALID rises on edge
    // VALID_EDGES after PDS falls.
    localparam int  LATENCY_EDGES = 4;
    localparam int  VALID_EDGES   = 7;
    localparam real FULL_SCALE    = 0.4;
    localparam int  CODES         = 256;

    // PD release to PDS falling, PD 1 ns ahead of and 1 ns after a CLK fall
    // (pds_release_a and pds_release_b at tt, block verification, section
    // 2.1), and PD 0.1 ns ahead of a CLK fall, which costs a cycle (design
    // review E8). Every release must lie within the 150 ns to 300 ns of those
    // rows.
    localparam real RELEASE_EARLY_NS  = 151.6;
    localparam real RELEASE_LATE_NS   = 249.6;
    localparam real RELEASE_WINDOW_NS = 250.0;
    localparam real RELEASE_SLACK_NS  = 1.0;

    localparam real READ_NS = 0.01;
    localparam int  REPORTED_FAILURES = 20;

    logic       clk = 1'b0;
    logic       pd  = 1'b1;
    real        vin       = 0.0;
    real        vin_slope = 0.0;
    logic [7:0] code;
    logic       valid;
    logic       clkd;
    logic       pds;

    adc_model model (.*);

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------
    function automatic int ideal_code(real v);
        real scaled;
        scaled = $floor(CODES / 2 * (v / FULL_SCALE + 1.0));
        if (scaled < 0.0) return 0;
        if (scaled > CODES - 1) return CODES - 1;
        return int'(scaled);
    endfunction

    function automatic real code_centre(int c);
        return ((c + 0.5) / (CODES / 2) - 1.0) * FULL_SCALE;
    endfunction

    int failures = 0;
    string case_name = "start";

    task automatic fail(string message);
        failures++;
        if (failures <= REPORTED_FAILURES) $display("logic: %s at %0.3f ns: %s", case_name, $realtime, message);
        if (failures == REPORTED_FAILURES) $display("logic: further failures are counted only");
    endtask

    // -------------------------------------------------------------------------
    // Input order
    // -------------------------------------------------------------------------
    // Every code centre once in a shuffled order from a fixed seed, repeated,
    // so the input changes on every sample.
    int order [CODES];

    initial begin
        int unsigned state;
        int          pick, held;
        state = 32'd7;
        for (int c = 0; c < CODES; c++) order[c] = c;
        for (int c = CODES - 1; c > 0; c--) begin
            state = state * 32'd1664525 + 32'd1013904223;
            pick = int'((state >> 8) % (c + 1));
            held        = order[c];
            order[c]    = order[pick];
            order[pick] = held;
        end
    end

    int applied = 0;

    always @(posedge clk) begin
        vin = code_centre(order[applied % CODES]);
        applied++;
    end

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    real half_ns;

    initial begin
        longint edge_number;
        wait (model.loaded);
        if (model.fclk != 10e6) $fatal(1, "logic_bench: the release delays above hold at 10 MHz, fclk is %g", model.fclk);
        half_ns = 0.5e9 / model.fclk;
        edge_number = 0;
        forever begin
            #((0.5 + edge_number) * half_ns - $realtime);
            clk = !clk;
            edge_number++;
        end
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    // The input applied at the last rising CLK edge is the one sampled ahead
    // of each CLKD edge. History and edge count restart when PDS rises.
    real sampled [$];
    int  edges_since_release = 0;
    int  checked_codes       = 0;
    int  checked_edges       = 0;

    always @(posedge clkd or posedge pds) begin
        logic [7:0] expected_code;
        if (pds) begin
            sampled.delete();
            edges_since_release = 0;
        end else begin
            edges_since_release++;
            sampled.push_back(vin);
            #(READ_NS);
            checked_edges++;
            if (valid !== (edges_since_release >= VALID_EDGES))
                fail($sformatf("VALID %b on CLKD edge %0d after release", valid, edges_since_release));
            if (valid === 1'b1) begin
                if (sampled.size() <= LATENCY_EDGES)
                    fail($sformatf("VALID high on CLKD edge %0d, before any sample of this wake-up reached CODE",
                                   edges_since_release));
                else begin
                    expected_code = 8'(ideal_code(sampled[sampled.size() - 1 - LATENCY_EDGES]));
                    if (code !== expected_code) fail($sformatf("code %0d, ideal %0d", code, expected_code));
                end
                checked_codes++;
            end
        end
    end

    // PD must raise PDS and drop VALID at once, however short the pulse.
    always @(posedge pd) begin
        #(READ_NS);
        if (pds !== 1'b1) fail("PDS low after PD rose");
        if (valid !== 1'b0) fail("VALID high after PD rose");
    end

    real pd_fall_ns = 0.0;
    real release_ns [$];

    always @(negedge pd) pd_fall_ns = $realtime;

    always @(negedge pds) begin
        release_ns.push_back($realtime - pd_fall_ns);
        if ($realtime - pd_fall_ns < 150.0 || $realtime - pd_fall_ns > 300.0)
            fail($sformatf("PDS fell %0.2f ns after PD", $realtime - pd_fall_ns));
    end

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    task automatic run_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // PD falls lead_ns ahead of the next CLK fall, or after it when negative.
    task automatic release_near_fall(real lead_ns);
        @(negedge clk);
        #(2.0 * half_ns - lead_ns);
        pd = 1'b0;
    endtask

    task automatic check_release(real expected);
        @(negedge pds);
        #(READ_NS);
        $display("logic: %s: PDS fell %0.2f ns after PD", case_name, release_ns[release_ns.size() - 1]);
        if (release_ns[release_ns.size() - 1] < expected - RELEASE_SLACK_NS
                || release_ns[release_ns.size() - 1] > expected + RELEASE_SLACK_NS)
            fail($sformatf("PDS fell %0.2f ns after PD, %0.1f ns expected",
                           release_ns[release_ns.size() - 1], expected));
    endtask

    // PD rises 10 ns after a rising CLK edge, clear of both edges.
    task automatic sleep(int cycles);
        #10.0;
        pd = 1'b1;
        run_cycles(cycles);
    endtask

    // Pulse from `phase` of a period after a rising CLK edge
    task automatic pulse(real phase, real width);
        @(posedge clk);
        #(phase * 2.0 * half_ns);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    real phases [4] = '{0.1, 0.35, 0.6, 0.85};
    real widths [3] = '{20.0, 60.0, 150.0};
    int  pulses = 0;

    initial begin
        wait (model.loaded);
        run_cycles(5);

        // Releases about a CLK fall
        case_name = "release 1 ns ahead of a CLK fall";
        release_near_fall(1.0);
        check_release(RELEASE_EARLY_NS);
        run_cycles(2 * CODES + 20);

        case_name = "release 0.1 ns ahead of a CLK fall";
        sleep(10);
        release_near_fall(0.1);
        check_release(RELEASE_WINDOW_NS);
        run_cycles(CODES + 20);

        case_name = "release 1 ns after a CLK fall";
        sleep(10);
        release_near_fall(-1.0);
        check_release(RELEASE_LATE_NS);
        run_cycles(CODES + 20);

        // PD pulses with VALID high
        foreach (widths[w]) begin
            foreach (phases[p]) begin
                case_name = $sformatf("%0.0f ns pulse at %0.2f of a period", widths[w], phases[p]);
                pulse(phases[p], widths[w]);
                pulses++;
                run_cycles(40);
            end
        end

        // Pulses during a wake-up, before and after PDS falls
        case_name = "20 ns pulse while PDS is still high";
        pulse(0.35, 20.0);
        run_cycles(1);
        pulse(0.6, 20.0);
        pulses += 2;
        run_cycles(40);

        case_name = "20 ns pulse during the VALID count";
        pulse(0.1, 20.0);
        wait (pds === 1'b0);
        repeat (3) @(posedge clkd);
        pulse(0.35, 20.0);
        pulses += 2;
        run_cycles(40);

        $display("logic: 3 releases and %0d PD pulses, %0d CLKD edges and %0d codes checked",
                 pulses, checked_edges, checked_codes);
        if (checked_codes == 0) fail("no code checked");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
