// ============================================================================
// logic_reset.sv  unknown outputs through reset and after release
// ============================================================================
`timescale 1ps / 1fs

module logic_reset;

    localparam real PERIOD  = 1e12 / 1.5e9;
    localparam int  UNKNOWN = 6;
    localparam int  RANDOM  = 6;
    localparam int  RUNNING = 24;
    localparam int  AGAIN   = 3;

    logic        clk;
    logic        rst_n;
    logic [15:1] therm;
    logic [3:0]  code;

    int     unknown_outputs;
    int     edges;
    bit     watching;
    integer seed;

    adc_logic logic_block (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    // The outputs are read 1 ps before every clock edge, the level that the
    // edge meets, so no read races the registers or the cells.
    initial begin : clock
        clk = 1'b0;
        forever begin
            #(PERIOD / 2 - 1);
            if (watching) begin
                edges++;
                for (int b = 0; b < 4; b++)
                    if (code[b] !== 1'b0 && code[b] !== 1'b1) begin
                        unknown_outputs++;
                        $display("%.1f ps: code bit %0d is %b", $realtime, b, code[b]);
                    end
            end
            #1;
            clk = ~clk;
        end
    end

    task automatic random_inputs(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            therm = $random(seed);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Registers and reset start unknown, as at power-up. Reset is asserted
    // and released a quarter period from any clock edge.
    initial begin
        unknown_outputs = 0;
        edges           = 0;
        watching        = 0;
        seed            = 7;
        rst_n           = 1'bx;
        therm           = 'x;

        #(PERIOD / 4);
        rst_n    = 1'b0;
        watching = 1;
        repeat (UNKNOWN) @(negedge clk);
        random_inputs(RANDOM);

        #(PERIOD / 4);
        rst_n = 1'b1;
        random_inputs(RUNNING);

        // again while running, with unknown inputs during reset
        #(PERIOD / 4);
        rst_n = 1'b0;
        therm = 'x;
        repeat (AGAIN) @(negedge clk);
        therm = $random(seed);
        #(PERIOD / 4);
        rst_n = 1'b1;
        random_inputs(RUNNING);

        @(negedge clk);
        $display("edges = %0d", edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
