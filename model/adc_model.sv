// ============================================================================
// adc_model.sv  real-number model of the flash converter
// ============================================================================
`timescale 1ps / 1fs

module adc_model (
    input  real         vin,
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:1] therm,
    output logic        ckl,
    output logic [3:0]  code
);

    // ------------------------------------------------------------------------
    // Parameters, read at run time
    // ------------------------------------------------------------------------
    // The file named by +parameters= holds one "name value" pair a line, in
    // SI units. Thresholds are at the comparator inputs, after the T/H gain.
    real gain;
    real pole_hz;
    real cubic;
    real threshold [1:15];
    real offset_sigma;
    real jitter_rms;
    real logic_delay;
    integer offset_seed;
    integer jitter_seed;

    real offset [1:15];
    real tau;

    initial begin : read_parameters
        string  path;
        string  name;
        real    value;
        integer file;
        integer count;
        integer k;
        bit     seen_gain;
        bit     seen_pole;
        bit     seen_cubic;
        bit     seen_threshold [1:15];

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "adc_model: no +parameters= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model: cannot open %s", path);

        gain         = 0.0;
        pole_hz      = 0.0;
        cubic        = 0.0;
        offset_sigma = 0.0;
        jitter_rms   = 0.0;
        logic_delay  = 100e-12;
        offset_seed  = 1;
        jitter_seed  = 2;
        seen_gain    = 0;
        seen_pole    = 0;
        seen_cubic   = 0;
        for (k = 1; k <= 15; k++)
            seen_threshold[k] = 0;

        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                // Icarus has no case on strings
                if (name == "gain") begin
                    gain      = value;
                    seen_gain = 1;
                end else if (name == "pole_hz") begin
                    pole_hz   = value;
                    seen_pole = 1;
                end else if (name == "cubic") begin
                    cubic      = value;
                    seen_cubic = 1;
                end else if (name == "offset_sigma")
                    offset_sigma = value;
                else if (name == "offset_seed")
                    offset_seed = $rtoi(value);
                else if (name == "jitter_rms")
                    jitter_rms = value;
                else if (name == "jitter_seed")
                    jitter_seed = $rtoi(value);
                else if (name == "logic_delay")
                    logic_delay = value;
                else if ($sscanf(name, "threshold_%d", k) == 1 && k >= 1 && k <= 15) begin
                    threshold[k]      = value;
                    seen_threshold[k] = 1;
                end else
                    $fatal(1, "adc_model: unknown parameter %s", name);
            end else if (count > 0 || !$feof(file))
                $fatal(1, "adc_model: garbled line in %s", path);
        end
        $fclose(file);

        if (!seen_gain || !seen_pole || !seen_cubic)
            $fatal(1, "adc_model: gain, pole_hz and cubic are all needed");
        for (k = 1; k <= 15; k++)
            if (!seen_threshold[k])
                $fatal(1, "adc_model: threshold_%0d is missing", k);
        if (gain <= 0.0 || pole_hz <= 0.0)
            $fatal(1, "adc_model: gain and pole_hz must be positive");

        tau = 1.0 / (2.0 * 3.14159265358979 * pole_hz);

        // comparator offsets, in uV steps
        for (k = 1; k <= 15; k++)
            offset[k] = (offset_sigma > 0.0)
                      ? $dist_normal(offset_seed, 0, $rtoi(offset_sigma * 1e6 + 0.5)) * 1e-6
                      : 0.0;
    end

    // ------------------------------------------------------------------------
    // Track-and-hold
    // ------------------------------------------------------------------------
    // tau dy/dt + y = gain * vin while tracking. The input is taken as linear
    // between updates, for which the step below is exact.
    real tracked;
    real input_last;
    real slope;
    real time_last;
    real held;

    initial begin
        tracked    = 0.0;
        input_last = 0.0;
        slope      = 0.0;
        time_last  = 0.0;
        held       = 0.0;
    end

    function automatic real track(input real y0, input real x0, input real rate,
                                  input real span);
        real decay;
        decay = $exp(-span / tau);
        return gain * (x0 + rate * span) - gain * rate * tau
             + (y0 - gain * x0 + gain * rate * tau) * decay;
    endfunction

    always @(vin) begin : follow
        real now;
        real span;
        now  = $realtime * 1e-12;
        span = now - time_last;
        if (span > 0.0) begin
            slope      = (vin - input_last) / span;
            tracked    = track(tracked, input_last, slope, span);
            input_last = vin;
            time_last  = now;
        end else
            input_last = vin;
    end

    // hold at the falling edge, jitter to first order
    always @(negedge clk) begin : hold
        real now;
        real span;
        real level;
        real jitter;
        now    = $realtime * 1e-12;
        span   = now - time_last;
        level  = track(tracked, input_last, slope, span);
        jitter = (jitter_rms > 0.0)
               ? $dist_normal(jitter_seed, 0, $rtoi(jitter_rms * 1e15 + 0.5)) * 1e-15
               : 0.0;
        level  = level + jitter * (gain * (input_last + slope * span) - level) / tau;

        // A compressive cubic is held at its peak past the turning point,
        // because the stage saturates there and never folds back.
        if (cubic < 0.0 && level * level > -1.0 / (3.0 * cubic))
            level = (level > 0.0 ? 1.0 : -1.0) / $sqrt(-3.0 * cubic);
        held   = level + cubic * level * level * level;
    end

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------
    always @(posedge clk) begin
        for (int k = 1; k <= 15; k++)
            therm[k] <= (held > threshold[k] + offset[k]);
    end

    // logic clock after the falling sample-clock edge
    initial ckl = 1'b0;
    always @(clk) ckl <= #(logic_delay * 1e12) ~clk;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    adc_logic logic_block (
        .clk   (ckl),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

endmodule
