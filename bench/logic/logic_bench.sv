// ============================================================================
// logic_bench.sv  self-checking bench of the logic and the model
// ============================================================================
`timescale 1ps / 1fs

module logic_bench;

    localparam real PERIOD    = 1e12 / 1.5e9;
    localparam int  SAMPLES   = 256;
    localparam int  FIRST     = 4;
    localparam real RAMP_FROM = -0.22;
    localparam real RAMP_TO   = 0.22;
    localparam int  CODES     = 16;
    localparam int  BUBBLES   = CODES * 15;
    localparam int  PATTERNS  = 4 * BUBBLES;

    int failures;
    int ramp_checks;
    int bubble_checks;
    int late_checks;
    int late_old_captures;
    int late_new_captures;
    int codes_seen;

    // ------------------------------------------------------------------------
    // Reference rules
    // ------------------------------------------------------------------------
    function automatic logic [15:1] level_therm(input int level);
        logic [15:1] therm;
        for (int k = 1; k <= 15; k++)
            therm[k] = (k <= level);
        return therm;
    endfunction

    function automatic int ones(input logic [15:1] therm);
        int count;
        count = 0;
        for (int k = 1; k <= 15; k++)
            count += therm[k];
        return count;
    endfunction

    // A lone flipped bit two or more places from the boundary between the
    // ones and the zeros is voted out. A flip of either of the two bits on
    // each side of the boundary moves the code one step towards its side.
    function automatic int voted_code(input int level, input int flipped);
        if (flipped == level || flipped == level - 1)
            return level - 1;
        if (flipped == level + 1 || flipped == level + 2)
            return level + 1;
        return level;
    endfunction

    // ------------------------------------------------------------------------
    // Model and its logic
    // ------------------------------------------------------------------------
    real         vin;
    logic        clk;
    logic        model_reset_n;
    logic [15:1] model_therm;
    logic        ckl;
    logic [3:0]  model_code;

    adc_model converter (
        .vin   (vin),
        .clk   (clk),
        .rst_n (model_reset_n),
        .therm (model_therm),
        .ckl   (ckl),
        .code  (model_code)
    );

    function automatic real ramp_at(input real t);
        return RAMP_FROM + (RAMP_TO - RAMP_FROM) * (t / PERIOD - FIRST) / SAMPLES;
    endfunction

    // The T/H holds at the falling clock edge, n periods, and the input moves
    // a quarter period away from either edge.
    task automatic drive_ramp();
        model_reset_n = 1'b0;
        clk           = 1'b1;
        vin           = ramp_at(0.0);
        for (int cycle = 0; cycle < FIRST + SAMPLES + 4; cycle++) begin
            if (cycle == 2)
                model_reset_n = 1'b1;
            clk = 1'b0;
            #(PERIOD / 4);
            vin = ramp_at((cycle + 0.25) * PERIOD);
            #(PERIOD / 4);
            clk = 1'b1;
            #(PERIOD / 4);
            vin = ramp_at((cycle + 0.75) * PERIOD);
            #(PERIOD / 4);
        end
    endtask

    // The thermometer taken at one logic clock edge leaves the retime
    // register at the next, and is read half a period after that.
    task automatic check_ramp();
        logic [15:1]    captured;
        logic [15:1]    previous;
        bit             armed;
        int             expected;
        bit [CODES-1:0] seen;

        armed = 0;
        seen  = '0;
        while (ramp_checks < SAMPLES) begin
            @(posedge ckl);
            captured = model_therm;
            #(PERIOD / 2);
            if (armed) begin
                ramp_checks++;
                expected = ones(previous);
                if ($isunknown(previous) || previous != level_therm(expected)) begin
                    failures++;
                    $display("ramp sample %0d: the model's thermometer %b is not clean",
                             ramp_checks, previous);
                end else if (model_code !== expected[3:0]) begin
                    failures++;
                    $display("ramp sample %0d: code %b where the thermometer %b gives %0d",
                             ramp_checks, model_code, previous, expected);
                end
                if (!$isunknown(model_code))
                    seen[model_code] = 1'b1;
            end
            previous = captured;
            armed    = model_reset_n && !$isunknown(captured);
        end

        for (int code = 0; code < CODES; code++)
            if (seen[code])
                codes_seen++;
            else begin
                failures++;
                $display("ramp: code %0d never appeared", code);
            end
    endtask

    // ------------------------------------------------------------------------
    // Logic on its own
    // ------------------------------------------------------------------------
    logic        logic_clock;
    logic        logic_reset_n;
    logic [15:1] pattern;
    logic [3:0]  pattern_code;

    adc_logic logic_block (
        .clk   (logic_clock),
        .rst_n (logic_reset_n),
        .therm (pattern),
        .code  (pattern_code)
    );

    // one pattern a cycle, applied at the falling edge
    logic [15:1] applied [PATTERNS];
    int          level   [PATTERNS];
    int          flipped [PATTERNS];
    int          late    [PATTERNS];

    // A late bit settles 1 ps before the capture edge, in the time step of
    // the edge, where the register may take its old or its new value, or
    // 1 ps after the edge.
    localparam int STEADY      = 0;
    localparam int BEFORE_EDGE = 1;
    localparam int AT_EDGE     = 2;
    localparam int PAST_EDGE   = 3;

    task automatic list_patterns();
        int index;
        index = 0;
        for (int timing = STEADY; timing <= PAST_EDGE; timing++)
            for (int settled = 0; settled < CODES; settled++)
                for (int k = 1; k <= 15; k++) begin
                    applied[index] = level_therm(settled);
                    applied[index][k] = ~applied[index][k];
                    level[index]   = settled;
                    flipped[index] = k;
                    late[index]    = timing;
                    index++;
                end
    endtask

    function automatic string describe(input int index);
        string timing;
        case (late[index])
            STEADY:      timing = "flipped";
            BEFORE_EDGE: timing = "late, before the edge";
            AT_EDGE:     timing = "late, at the edge";
            default:     timing = "late, past the edge";
        endcase
        return $sformatf("level %0d, bit %0d %s", level[index], flipped[index], timing);
    endfunction

    task automatic check_pattern(input int index);
        int bubbled;
        int code;

        bubbled = voted_code(level[index], flipped[index]);
        code    = pattern_code;
        if (late[index] == STEADY)
            bubble_checks++;
        else
            late_checks++;

        if ($isunknown(pattern_code)) begin
            failures++;
            $display("%s: unknown code %b", describe(index), pattern_code);
        end else if (late[index] == STEADY) begin
            if (code != bubbled) begin
                failures++;
                $display("%s: code %0d where the vote gives %0d", describe(index), code, bubbled);
            end
        end else begin
            // the register holds the bubbled or the settled thermometer
            if ((code != bubbled && code != level[index])
                    || code < level[index] - 1 || code > level[index] + 1) begin
                failures++;
                $display("%s: code %0d where %0d or %0d may follow", describe(index), code,
                         bubbled, level[index]);
            end else if (bubbled != level[index]) begin
                if (code == bubbled)
                    late_old_captures++;
                else
                    late_new_captures++;
            end
        end
    endtask

    task automatic drive_patterns();
        logic_reset_n = 1'b0;
        pattern       = '0;
        repeat (2) @(negedge logic_clock);
        logic_reset_n = 1'b1;

        for (int cycle = 0; cycle < PATTERNS + 2; cycle++) begin
            @(negedge logic_clock);
            if (cycle >= 2)
                check_pattern(cycle - 2);
            if (cycle < PATTERNS) begin
                pattern = applied[cycle];
                if (late[cycle] == BEFORE_EDGE)
                    #(PERIOD / 2 - 1);
                else if (late[cycle] != STEADY)
                    @(posedge logic_clock);
                if (late[cycle] == PAST_EDGE)
                    #1;
                if (late[cycle] != STEADY)
                    pattern[flipped[cycle]] = ~pattern[flipped[cycle]];
            end
        end
    endtask

    initial begin
        logic_clock = 1'b0;
        forever #(PERIOD / 2) logic_clock = ~logic_clock;
    end

    // ------------------------------------------------------------------------
    // Run and figures
    // ------------------------------------------------------------------------
    initial begin
        failures          = 0;
        ramp_checks       = 0;
        bubble_checks     = 0;
        late_checks       = 0;
        late_old_captures = 0;
        late_new_captures = 0;
        codes_seen        = 0;
        list_patterns();

        fork
            drive_ramp();
            check_ramp();
            drive_patterns();
        join

        $display("ramp_checks = %0d", ramp_checks);
        $display("codes_seen = %0d", codes_seen);
        $display("bubble_checks = %0d", bubble_checks);
        $display("late_checks = %0d", late_checks);
        $display("late_old_captures = %0d", late_old_captures);
        $display("late_new_captures = %0d", late_new_captures);
        $display("failures = %0d", failures);
        $finish;
    end

    // The ramp checker waits for logic clock edges, which stop with the ramp,
    // so a run that falls short of its checks is ended here.
    initial begin
        #((FIRST + SAMPLES + PATTERNS + 16) * PERIOD);
        $fatal(1, "logic_bench: the checks did not finish");
    end

endmodule
