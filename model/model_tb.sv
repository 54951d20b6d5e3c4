// =============================================================================
// model_tb.sv  model code record of a sine or listed inputs
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

    // The code of a sample is registered on the fourth CLKD edge after the
    // edge that captures its stage 1 decision.
    localparam int  LATENCY_EDGES = 4;
    localparam real PD_RELEASE_NS = 300.0;
    // Rising CLK edges from PD release to the input of sample 0, past the
    // wake-up and any VALID count that the logic's 4-bit counter can hold
    localparam int  LEAD_RISES    = 24;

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
    // Record settings
    // -------------------------------------------------------------------------
    string out_file, inputs_file;
    int    samples, cycles;
    real   amplitude, offset;
    bit    listed;
    real   listed_inputs [$];
    int    out;
    int    written = 0;

    task automatic read_inputs(string file);
        string line, text, number;
        int    fd, line_number;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "model_tb: cannot open input file '%s'", file);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            text = model_text::content(line);
            if (model_text::field_count(text) == 0) continue;
            number = model_text::field(text, 0);
            if (model_text::field_count(text) != 1 || !model_text::is_number(number)
                    || !model_text::is_finite(number.atoreal()))
                $fatal(1, "%s:%0d: one input voltage expected", file, line_number);
            listed_inputs.push_back(number.atoreal());
        end
        $fclose(fd);
        if (listed_inputs.size() == 0) $fatal(1, "%s: no inputs", file);
    endtask

    initial begin
        string text;
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "model_tb: no +out=FILE");
        listed = $value$plusargs("inputs=%s", inputs_file);
        if (listed) begin
            if ($test$plusargs("cycles=") || $test$plusargs("amplitude=") || $test$plusargs("offset="))
                $fatal(1, "model_tb: +inputs takes no +cycles, +amplitude or +offset");
            read_inputs(inputs_file);
            samples = listed_inputs.size();
            if ($value$plusargs("samples=%s", text) && text.atoi() != samples)
                $fatal(1, "model_tb: +samples=%s against %0d lines in %s", text, samples, inputs_file);
        end else begin
            if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "model_tb: no +samples=N");
            if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "model_tb: no +cycles=M");
            if (!$value$plusargs("amplitude=%s", text) || !model_text::is_number(text))
                $fatal(1, "model_tb: no +amplitude=A");
            amplitude = text.atoreal();
            offset = 0.0;
            if ($value$plusargs("offset=%s", text)) begin
                if (!model_text::is_number(text)) $fatal(1, "model_tb: +offset=%s is not a number", text);
                offset = text.atoreal();
            end
        end
        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "model_tb: cannot write '%s'", out_file);
    end

    // -------------------------------------------------------------------------
    // Clock, power-down and input
    // -------------------------------------------------------------------------
    // CLK rises a quarter period into each period, so that PD release lands
    // away from a clock edge.
    int  rises_after_release = 0;
    int  input_sample        = 0;

    initial begin
        real    half_ns;
        longint edge_number;
        wait (model.loaded);
        half_ns = 0.5e9 / model.fclk;
        edge_number = 0;
        forever begin
            #((0.5 + edge_number) * half_ns - $realtime);
            clk = !clk;
            edge_number++;
        end
    end

    initial begin
        #(PD_RELEASE_NS);
        pd = 1'b0;
    end

    always @(posedge clk) begin
        real    phase;
        longint turns;
        if (!pd) rises_after_release++;
        if (rises_after_release > LEAD_RISES + samples + 64) $fatal(1, "model_tb: record incomplete, %0d codes", written);
        input_sample = rises_after_release - LEAD_RISES;
        if (listed) begin
            vin       = input_sample >= 0 && input_sample < samples ? listed_inputs[input_sample] : 0.0;
            vin_slope = 0.0;
        end else begin
            turns     = longint'(cycles) * longint'(input_sample) % longint'(samples);
            phase     = 6.283185307179586 * turns / samples;
            vin       = offset + amplitude * $sin(phase);
            vin_slope = amplitude * 6.283185307179586 * model.fclk * cycles / samples * $cos(phase);
        end
    end

    // -------------------------------------------------------------------------
    // Code record
    // -------------------------------------------------------------------------
    int captured [$];

    always @(posedge clkd) begin
        captured.push_back(input_sample);
        if (captured.size() > LATENCY_EDGES + 1) void'(captured.pop_front());
    end

    always @(negedge clkd) if (captured.size() == LATENCY_EDGES + 1 && captured[0] >= 0) begin
        if (captured[0] != written) $fatal(1, "model_tb: code of sample %0d where %0d is due", captured[0], written);
        if (!valid) $fatal(1, "model_tb: VALID low at the code of sample %0d", written);
        $fdisplay(out, "%0d", code);
        written++;
        if (written == samples) begin
            $fclose(out);
            $display("model_tb: %0d codes in %s", written, out_file);
            $finish(0);
        end
    end

endmodule
