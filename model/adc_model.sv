// =============================================================================
// adc_model.sv  real-number model of the converter around adc_logic
// =============================================================================

`timescale 1ns / 1ps

module adc_model (
    input  logic       clk,
    input  logic       pd,
    input  real        vin,
    input  real        vin_slope,
    output logic [7:0] code,
    output logic       valid,
    output logic       clkd,
    output logic       pds
);

    // -------------------------------------------------------------------------
    // Phase generator timing
    // -------------------------------------------------------------------------
    // Delays from the CLK crossing at half supply, at tt. The early phases
    // come from phasegen_timing, CLKD from the wake bench, which carries the
    // macro's load, and the release from the pds_release rows (block
    // verification, section 2.1) and design review E8.
    localparam real EARLY_FALL_NS  = 0.4;   // CLK edge to PH1E or PH2E falling
    localparam real CLKD_RISE_NS   = 12.6;  // CLK fall to CLKD rising
    localparam real CLKD_FALL_NS   = 1.6;   // CLK rise to CLKD falling
    localparam real PDS_FALL_NS    = 0.6;   // third gated CLK rise to PDS falling
    localparam real GATE_WINDOW_NS = 0.2;   // a PD fall this close ahead of a CLK fall makes no gated edge
    localparam int  RELEASE_EDGES  = 3;
    localparam real POWER_ON_NS    = 0.001;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    real fclk;
    real t_amp_gap;
    real gain            [1:6][-1:1];
    real level           [1:6][-1:1];
    real t_read          [1:6];
    real t_slew          [1:6];
    real tau             [1:6];
    real th_high         [1:6];
    real th_low          [1:6];
    real noise_rms       [1:6];
    real track_tau       [1:6];
    real track_tau_slope [1:6];
    real flash_th        [1:3];

    string names  [$];
    real   values [$];
    bit    used   [$];
    bit    loaded = 1'b0;

    function automatic int position(string name);
        foreach (names[i])
            if (names[i] == name) return i;
        return -1;
    endfunction

    task automatic read_parameters(string file);
        string line, text, name, number;
        int    fd, line_number;

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "adc_model: cannot open parameter file '%s'", file);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            text = model_text::content(line);
            if (model_text::field_count(text) == 0) continue;
            if (model_text::field_count(text) != 2)
                $fatal(1, "%s:%0d: a name and a value expected", file, line_number);
            name   = model_text::field(text, 0);
            number = model_text::field(text, 1);
            if (position(name) >= 0) $fatal(1, "%s:%0d: '%s' given twice", file, line_number, name);
            if (!model_text::is_number(number) || !model_text::is_finite(number.atoreal()))
                $fatal(1, "%s:%0d: '%s' is not a number", file, line_number, number);
            names.push_back(name);
            values.push_back(number.atoreal());
            used.push_back(1'b0);
        end
        $fclose(fd);
    endtask

    // Every name is fetched once below, so one left unused is unknown.
    function automatic real value_of(string name);
        int i;
        i = position(name);
        if (i < 0) $fatal(1, "adc_model: parameter '%s' missing", name);
        used[i] = 1'b1;
        return values[i];
    endfunction

    function automatic real stage_value(int k, string item);
        return value_of($sformatf("stage%0d.%s", k, item));
    endfunction

    // -------------------------------------------------------------------------
    // Noise generator
    // -------------------------------------------------------------------------
    // splitmix64 feeds a Box-Muller pair, so a seed gives the same draws in
    // every simulator.
    longint unsigned noise_state;

    function automatic real uniform();
        longint unsigned z;
        noise_state = noise_state + 64'h9E3779B97F4A7C15;
        z = noise_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // -------------------------------------------------------------------------
    // Stage equations
    // -------------------------------------------------------------------------
    real        T;
    real        residue [1:6];
    logic [6:1] dh = '0;
    logic [6:1] dl = '0;
    logic [3:1] df = '0;

    function automatic real f(int k, real t);
        return 1.0 - $exp(-(t - t_slew[k]) / tau[k]);
    endfunction

    task automatic stage(int k, real v, real v_slope);
        real x, r_read;
        int  digit, d;
        x      = v - (track_tau[k] + track_tau_slope[k] * v) * v_slope + noise_rms[k] * normal();
        dh[k]  = x > th_high[k];
        dl[k]  = x > th_low[k];
        digit  = int'(dh[k]) + int'(dl[k]);
        d      = digit - 1;
        r_read = gain[k][d] * x + level[k][d];
        residue[k] = r_read * f(k, T) / f(k, t_read[k]);
    endtask

    task automatic flash(real x);
        for (int k = 1; k <= 3; k++) df[k] = x > flash_th[k];
    endtask

    // -------------------------------------------------------------------------
    // Start-up
    // -------------------------------------------------------------------------
    initial begin
        string file;
        longint unsigned seed;

        if (!$value$plusargs("params=%s", file)) $fatal(1, "adc_model: no +params=FILE");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "adc_model: no +seed=N");
        noise_state = seed;
        read_parameters(file);

        fclk      = value_of("fclk");
        t_amp_gap = value_of("t_amp_gap");
        for (int k = 1; k <= 6; k++) begin
            gain[k][-1]        = stage_value(k, "gain_m");
            gain[k][0]         = stage_value(k, "gain_z");
            gain[k][1]         = stage_value(k, "gain_p");
            level[k][-1]       = stage_value(k, "level_m");
            level[k][0]        = stage_value(k, "level_z");
            level[k][1]        = stage_value(k, "level_p");
            t_read[k]          = stage_value(k, "t_read");
            t_slew[k]          = stage_value(k, "t_slew");
            tau[k]             = stage_value(k, "tau");
            th_high[k]         = stage_value(k, "th_high");
            th_low[k]          = stage_value(k, "th_low");
            noise_rms[k]       = stage_value(k, "noise_rms");
            track_tau[k]       = stage_value(k, "track_tau");
            track_tau_slope[k] = stage_value(k, "track_tau_slope");
            residue[k]         = 0.0;
        end
        for (int k = 1; k <= 3; k++) flash_th[k] = value_of($sformatf("flash.th%0d", k));
        foreach (names[i])
            if (!used[i]) $fatal(1, "%s: unknown parameter '%s'", file, names[i]);

        if (!(fclk > 0.0)) $fatal(1, "%s: fclk must be positive", file);
        T = 0.5 / fclk - t_amp_gap;
        for (int k = 1; k <= 6; k++) begin
            if (!(tau[k] > 0.0)) $fatal(1, "%s: stage%0d.tau must be positive", file, k);
            if (!(f(k, T) > 0.0 && f(k, t_read[k]) > 0.0))
                $fatal(1, "%s: stage%0d.t_read and the run's amplification time must exceed t_slew", file, k);
        end
        loaded = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Power-down synchroniser
    // -------------------------------------------------------------------------
    // PD raises PDS at once and clears the count. Each gated rising CLK edge
    // counts, and PDS falls on the third. A PD fall while CLK is high makes a
    // gated edge of its own, which is lost when CLK falls within the window.
    event gated_edge;
    int   sleeps      = 0;
    int   gated_edges = 0;
    logic asleep;

    // PDS rises just after time zero, so that the logic's asynchronous clear
    // sees an edge at power-up.
    initial #(POWER_ON_NS) asleep = 1'b1;

    always @(posedge clk) if (!pd) begin : clock_edge
        int epoch;
        epoch = sleeps;
        #(PDS_FALL_NS);
        if (sleeps == epoch) -> gated_edge;
    end

    always @(negedge pd) if (clk) begin : release_edge
        int epoch;
        epoch = sleeps;
        #(GATE_WINDOW_NS);
        if (clk && sleeps == epoch) -> gated_edge;
    end

    always @(posedge pd or gated_edge) begin
        if (pd) begin
            sleeps++;
            gated_edges = 0;
            asleep      = 1'b1;
        end else if (gated_edges < RELEASE_EDGES) begin
            gated_edges++;
            if (gated_edges == RELEASE_EDGES) asleep = 1'b0;
        end
    end

    assign pds = asleep;

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------
    // Odd stages and the flash sample as PH1E falls and even stages as PH2E
    // falls. Each decision holds until its stage samples again, and PD clears
    // the comparators' hold latches.
    always @(negedge clk) if (!pds) begin
        #(EARLY_FALL_NS);
        if (!pds) begin
            stage(1, vin, vin_slope);
            stage(3, residue[2], 0.0);
            stage(5, residue[4], 0.0);
            flash(residue[6]);
        end
    end

    always @(posedge clk) if (!pds) begin
        #(EARLY_FALL_NS);
        if (!pds) begin
            stage(2, residue[1], 0.0);
            stage(4, residue[3], 0.0);
            stage(6, residue[5], 0.0);
        end
    end

    always @(posedge pd) begin
        dh = '0;
        dl = '0;
        df = '0;
    end

    // -------------------------------------------------------------------------
    // Logic clock
    // -------------------------------------------------------------------------
    // CLKD follows the ramp that PH2 starts, so it rises in CLK low only while
    // the phases run, and PDS holds it low.
    logic ramp = 1'b0;

    always @(negedge clk) ramp <= #(CLKD_RISE_NS) !pds;
    always @(posedge clk) ramp <= #(CLKD_FALL_NS) 1'b0;

    assign clkd = ramp && !pds;

    // -------------------------------------------------------------------------
    // Alignment and code sum
    // -------------------------------------------------------------------------
    logic [8:0] dout;

    adc_logic correction (
        .din  ({df, dl, dh, pds, clkd}),
        .dout (dout)
    );

    assign {valid, code} = dout;

endmodule
