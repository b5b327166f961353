// ============================================================================
// adc_logic.sv  bubble vote, Gray capture and binary output
// ============================================================================
`timescale 1ps / 1ps

module adc_logic #(
    parameter int CLOCK_LONG_CELLS  = 0,
    parameter int CLOCK_SHORT_CELLS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] therm,
    output logic [3:0]  code
);

    logic [16:0] padded;
    logic [15:1] voted;
    logic [3:0]  gray_next;
    logic [3:0]  gray_capture;
    logic [3:0]  gray_retime;

    // logic clock delay line
    // The clock passes long kit delay cells (dlygate4sd3) and then short ones
    // (dlygate4sd1), the kind the flow pads short data paths with, so that
    // it follows the data over corners. The flow holds every cell under
    // clock_delay with dont_touch. Both counts are chosen from the flow's
    // setup and hold slack (design notes, logic timing).
    localparam int CLOCK_STAGES = CLOCK_LONG_CELLS + CLOCK_SHORT_CELLS;

    logic [CLOCK_STAGES:0] clock_tap;
    logic                  clock;

    assign clock_tap[0] = clk;

    for (genvar k = 0; k < CLOCK_STAGES; k++) begin : clock_delay
        if (k < CLOCK_LONG_CELLS) begin : long_cell
            sg13g2_dlygate4sd3_1 stage (.A(clock_tap[k]), .X(clock_tap[k+1]));
        end else begin : short_cell
            sg13g2_dlygate4sd1_1 stage (.A(clock_tap[k]), .X(clock_tap[k+1]));
        end
    end

    assign clock = clock_tap[CLOCK_STAGES];

    // three-input bubble vote
    assign padded = {1'b0, therm, 1'b1};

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

    // capture and retime
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            gray_capture <= 4'b0000;
            gray_retime  <= 4'b0000;
        end else begin
            gray_capture <= gray_next;
            gray_retime  <= gray_capture;
        end
    end

    // Gray to binary
    // Kit XOR cells, placed by hand so that synthesis can neither chain nor
    // shorten them. Every code bit passes exactly two XOR levels after the
    // retiming register, those with fewer Gray inputs through XORs whose
    // other input is held low, so the four bits change within a narrow
    // window at every corner.
    logic low, upper_pair, lower_pair, gray_1, top_bit;

    sg13g2_tielo tie_low (.L_LO(low));

    sg13g2_xor2_1 gray_upper (.A(gray_retime[3]), .B(gray_retime[2]), .X(upper_pair));
    sg13g2_xor2_1 gray_lower (.A(gray_retime[1]), .B(gray_retime[0]), .X(lower_pair));
    sg13g2_xor2_1 gray_single(.A(gray_retime[1]), .B(low),            .X(gray_1));
    sg13g2_xor2_1 gray_top   (.A(gray_retime[3]), .B(low),            .X(top_bit));

    sg13g2_xor2_1 binary_3   (.A(top_bit),        .B(low),            .X(code[3]));
    sg13g2_xor2_1 binary_2   (.A(upper_pair),     .B(low),            .X(code[2]));
    sg13g2_xor2_1 binary_1   (.A(upper_pair),     .B(gray_1),         .X(code[1]));
    sg13g2_xor2_1 binary_0   (.A(upper_pair),     .B(lower_pair),     .X(code[0]));

endmodule
