// ============================================================================
// adc_logic.sv  thermometer capture, bubble vote, Gray retime and binary out
// ============================================================================
`timescale 1ps / 1ps

module adc_logic #(
    parameter int RETIME_LONG_CELLS   = 0,
    parameter int RETIME_MEDIUM_CELLS = 0,
    parameter int RETIME_SHORT_CELLS  = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] therm,
    output logic [3:0]  code
);

    logic [15:1] therm_capture;
    logic [16:0] padded;
    logic [15:1] voted;
    logic [3:0]  gray_next;
    logic [3:0]  gray_capture;

    // thermometer capture
    // The comparator outputs go straight to the D pins, so every input path
    // has the same depth.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            therm_capture <= '0;
        else
            therm_capture <= therm;
    end

    // three-input bubble vote
    assign padded = {1'b0, therm_capture, 1'b1};

    always_comb begin
        for (int k = 1; k <= 15; k++)
            voted[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
                     | (padded[k-1] & padded[k+1]);
    end

    // thermometer to Gray
    // Each comparator feeds exactly one Gray bit, so a comparator that resolves
    // late at the capture edge leaves one bit, and one code step, in doubt.
    assign gray_next[3] = voted[8];
    assign gray_next[2] = voted[4] & ~voted[12];
    assign gray_next[1] = (voted[2] & ~voted[6]) | (voted[10] & ~voted[14]);
    assign gray_next[0] = (voted[1] & ~voted[3]) | (voted[5] & ~voted[7])
                        | (voted[9] & ~voted[11]) | (voted[13] & ~voted[15]);

    // retiming clock delay line
    // The Gray register's clock runs later than the capture clock by a line
    // of kit delay cells, long (dlygate4sd3), medium (dlygate4sd2) and then
    // short ones (dlygate4sd1), so that the vote and encoder get more than
    // a period and the skew follows the logic over corners. The flow holds
    // every cell under retime_delay with dont_touch. The counts come from
    // the flow's setup and hold slack (flow/sweep.sh, design notes, logic
    // timing). A cell slower than the clock's high time (dlygate4sd2 and
    // dlygate4sd3 at the slow corner) swallows the pulse, so the line keeps
    // to the short cell there. Without SDF the cells have no delay, and the
    // Gray register still reads the capture register's value from before
    // the edge.
    localparam int RETIME_STAGES = RETIME_LONG_CELLS + RETIME_MEDIUM_CELLS + RETIME_SHORT_CELLS;

    logic [RETIME_STAGES:0] retime_tap;
    logic                   retime_clock;

    assign retime_tap[0] = clk;

    for (genvar k = 0; k < RETIME_STAGES; k++) begin : retime_delay
        if (k < RETIME_LONG_CELLS) begin : long_cell
            sg13g2_dlygate4sd3_1 stage (.A(retime_tap[k]), .X(retime_tap[k+1]));
        end else if (k < RETIME_LONG_CELLS + RETIME_MEDIUM_CELLS) begin : medium_cell
            sg13g2_dlygate4sd2_1 stage (.A(retime_tap[k]), .X(retime_tap[k+1]));
        end else begin : short_cell
            sg13g2_dlygate4sd1_1 stage (.A(retime_tap[k]), .X(retime_tap[k+1]));
        end
    end

    // The line ends in a clock buffer that drives the four Gray registers
    // alone. The flow builds no tree behind it.
    sg13g2_buf_4 retime_drive (.A(retime_tap[RETIME_STAGES]), .X(retime_clock));

    // Gray retime
    always_ff @(posedge retime_clock or negedge rst_n) begin
        if (!rst_n)
            gray_capture <= 4'b0000;
        else
            gray_capture <= gray_next;
    end

    // Gray to binary
    // Kit XOR cells, placed by hand so that synthesis can neither chain nor
    // shorten them. Every code bit passes exactly two XOR levels after the
    // Gray register, those with fewer Gray inputs through XORs whose other
    // input is held low, so the four bits change within a narrow window at
    // every corner.
    logic low, upper_pair, lower_pair, gray_1, top_bit;

    sg13g2_tielo tie_low (.L_LO(low));

    sg13g2_xor2_1 gray_upper (.A(gray_capture[3]), .B(gray_capture[2]), .X(upper_pair));
    sg13g2_xor2_1 gray_lower (.A(gray_capture[1]), .B(gray_capture[0]), .X(lower_pair));
    sg13g2_xor2_1 gray_single(.A(gray_capture[1]), .B(low),             .X(gray_1));
    sg13g2_xor2_1 gray_top   (.A(gray_capture[3]), .B(low),             .X(top_bit));

    sg13g2_xor2_1 binary_3   (.A(top_bit),         .B(low),             .X(code[3]));
    sg13g2_xor2_1 binary_2   (.A(upper_pair),      .B(low),             .X(code[2]));
    sg13g2_xor2_1 binary_1   (.A(upper_pair),      .B(gray_1),          .X(code[1]));
    sg13g2_xor2_1 binary_0   (.A(upper_pair),      .B(lower_pair),      .X(code[0]));

endmodule
