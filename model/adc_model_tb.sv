// ============================================================================
// adc_model_tb.sv  sine or ramp driver writing the model's codes
// ============================================================================
`timescale 1ps / 1fs

module adc_model_tb;

    real         vin;
    logic        clk;
    logic        rst_n;
    logic [15:1] therm;
    logic        ckl;
    logic [3:0]  code;

    adc_model converter (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .ckl   (ckl),
        .code  (code)
    );

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------
    string  stimulus;
    string  output_path;
    real    fclk;
    real    amplitude;
    real    ramp_from;
    real    ramp_to;
    integer samples;
    integer signal_bin;
    integer steps;
    integer first;
    integer latency;

    localparam real PI = 3.14159265358979;

    real period_ps;

    function automatic real stimulus_at(input real t);
        if (stimulus == "sine")
            return amplitude * $sin(2.0 * PI * signal_bin * fclk / samples * t);
        return ramp_from + (ramp_to - ramp_from) * (t * fclk - first) / samples;
    endfunction

    // ------------------------------------------------------------------------
    // Clock and input
    // ------------------------------------------------------------------------
    // The clock falls, and the T/H holds, at n periods. The input is updated
    // half a step away from every clock edge, so no update races an edge,
    // and steps must be even so the clock rises at half a period.
    initial begin : drive
        integer cycle;
        integer step;
        real    t;

        if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "sine";
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "adc_model_tb: no +output= file");
        if (!$value$plusargs("fclk=%f", fclk)) fclk = 1.5e9;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.2;
        if (!$value$plusargs("from=%f", ramp_from)) ramp_from = -0.2;
        if (!$value$plusargs("to=%f", ramp_to)) ramp_to = 0.2;
        if (!$value$plusargs("samples=%d", samples)) samples = 4096;
        if (!$value$plusargs("bin=%d", signal_bin)) signal_bin = 1913;
        if (!$value$plusargs("steps=%d", steps)) steps = 32;
        if (!$value$plusargs("first=%d", first)) first = 8;
        latency = 2;
        if (stimulus != "sine" && stimulus != "ramp")
            $fatal(1, "adc_model_tb: stimulus %s is neither sine nor ramp", stimulus);
        if (steps < 2 || steps % 2 || samples < 8)
            $fatal(1, "adc_model_tb: steps must be even and at least 2, samples at least 8");

        period_ps = 1e12 / fclk;
        rst_n = 1'b0;
        clk   = 1'b1;
        vin   = stimulus_at(0.0);

        for (cycle = 0; cycle < first + samples + latency + 1; cycle++) begin
            if (cycle == 2) rst_n = 1'b1;
            for (step = 0; step < steps; step++) begin
                if (step == 0) clk = 1'b0;
                if (step == steps / 2) clk = 1'b1;
                #(period_ps / (2 * steps));
                t   = (cycle + (step + 0.5) / steps) / fclk;
                vin = stimulus_at(t);
                #(period_ps / (2 * steps));
            end
        end
    end

    // ------------------------------------------------------------------------
    // Code record
    // ------------------------------------------------------------------------
    // The sample held at n periods leaves the retime register after the logic
    // clock edge that follows n + 2 periods, and is read half a period later.
    initial begin : record
        integer file;
        integer n;
        #1;
        file = $fopen(output_path, "w");
        if (file == 0)
            $fatal(1, "adc_model_tb: cannot write %s", output_path);
        $fwrite(file, "sample input code\n");
        for (n = 0; n < samples; n++) begin
            #((first + n + latency + 0.5) * period_ps - $realtime);
            if ($isunknown(code))
                $fatal(1, "adc_model_tb: sample %0d gave an unknown code", n);
            $fwrite(file, "%0d %.9e %0d\n", n, stimulus_at((first + n) / fclk), code);
        end
        $fclose(file);
        $finish;
    end

endmodule
