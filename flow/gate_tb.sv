// ============================================================================
// gate_tb.sv  routed logic with SDF, driven at the launch extremes
// ============================================================================
`timescale 1ps / 1fs

module gate_tb;

    real    period;
    real    launch_early;
    real    launch_late;
    real    sample_first;
    real    sample_last;
    integer cycles;
    string  sdf;
    string  stimulus;
    string  output_file;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:1] therm = '0;
    logic [3:0]  code;

    // each word: late launch mask of bits 15 to 1, then the code
    logic [19:0] stimuli [0:4095];
    integer      handle;

    adc_logic dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("sdf=%s", sdf) || !$value$plusargs("stimulus=%s", stimulus)
            || !$value$plusargs("output=%s", output_file)
            || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("period=%f", period)
            || !$value$plusargs("early=%f", launch_early)
            || !$value$plusargs("late=%f", launch_late)
            || !$value$plusargs("first=%f", sample_first)
            || !$value$plusargs("last=%f", sample_last)) begin
            $display("ERROR: plusargs sdf, stimulus, output, cycles, period, early, late, first and last are all needed");
            $finish;
        end
        if (cycles > 4096) begin
            $display("ERROR: at most 4096 cycles");
            $finish;
        end
        $sdf_annotate(sdf, dut);
        $readmemh(stimulus, stimuli, 0, cycles - 1);
    end

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------
    // Reset is released half a period after edge 1, and the run ends four
    // periods after the last edge.
    integer launched = 0;

    initial begin
        handle = $fopen(output_file, "w");
        #(10.0 * period);
        repeat (cycles) begin
            clk = 1'b1;
            #(0.5 * period) clk = 1'b0;
            #(0.5 * period);
        end
        #(4.0 * period);
        $fclose(handle);
        $finish;
    end

    always @(posedge clk)
        if (launched == 1)
            rst_n <= #(0.5 * period) 1'b1;

    // ------------------------------------------------------------------------
    // Thermometer bits
    // ------------------------------------------------------------------------
    // Cycle n's code is launched after clk edge n, each bit at the early or
    // the late launch time as its stimulus word says.
    integer      bit_index;
    logic [19:0] word;

    always @(posedge clk) begin
        word = stimuli[launched];
        for (bit_index = 1; bit_index <= 15; bit_index = bit_index + 1)
            if (word[bit_index + 4])
                therm[bit_index] <= #(launch_late) (bit_index <= word[3:0]);
            else
                therm[bit_index] <= #(launch_early) (bit_index <= word[3:0]);
        launched = launched + 1;
    end

    // ------------------------------------------------------------------------
    // Reads at both ends of the code window
    // ------------------------------------------------------------------------
    // Delayed copies of the clock, by nonblocking assignments so that no
    // edge is swallowed, mark the first and last read after each edge.
    logic       clock_first = 1'b0;
    logic       clock_last = 1'b0;
    logic [3:0] first_codes [0:4095];
    integer     first_count = 0;
    integer     last_count = 0;

    always @(clk) clock_first <= #(sample_first) clk;
    always @(clk) clock_last  <= #(sample_last) clk;

    always @(posedge clock_first) begin
        first_codes[first_count] = code;
        first_count = first_count + 1;
    end

    always @(posedge clock_last) begin
        $fdisplay(handle, "%0d %0d %0d", last_count, first_codes[last_count], code);
        last_count = last_count + 1;
    end

endmodule

// ----------------------------------------------------------------------------
// Wire from a port of the logic, with its delay from the SDF
// ----------------------------------------------------------------------------
module port_wire (input A, output X);
    buf (X, A);
    specify
        (A => X) = (0, 0);
    endspecify
endmodule
