// ============================================================================
// adc_logic.sv  thermometer capture, bubble vote, Gray retime and binary out
// ============================================================================
`timescale 1ps / 1ps

module adc_logic #(
    parameter int RETIME_LONG_CELLS   = 0,
    parameter int RETIME_MEDIUM_CELLS = 0,
    parameter int RETIME_SHORT_CELLS  = 2,
    parameter int RETIME_TRIM_CELLS   = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] therm,
    output logic [3:0]  code
);

    logic [15:1] therm_capture;
    logic [15:1] therm_capture_n;
    logic [16:0] padded;
    logic [16:0] padded_n;
    logic [15:1] voted_side;
    logic [3:0]  gray_next;
    logic [3:0]  gray_capture;

    // thermometer capture
    // Kit flops give both polarities at the same point, so the vote below
    // needs no inverter on either side. Each voted bit feeds one Gray term
    // and is built in the polarity that term needs, from Q where the term
    // takes it true (INVERTED_VOTES bit clear) and from Q_N where it takes
    // it inverted.
    localparam logic [15:1] INVERTED_VOTES = 15'b110_1100_0110_0100;

    function automatic bit read_as(input int k, input bit inverted);
        read_as = 1'b0;
        for (int j = k - 1; j <= k + 1; j++)
            if (j >= 1 && j <= 15 && INVERTED_VOTES[j] == inverted)
                read_as = 1'b1;
    endfunction

    // The clock tree puts 0.35 ns before the capture flops at the slow
    // corner, more than the earliest launch, so every input passes one kit
    // delay cell, held under input_delay with dont_touch, to meet hold with
    // the same depth on all fifteen paths.
    for (genvar k = 1; k <= 15; k++) begin : capture
        logic delayed;

        sg13g2_dlygate4sd1_1 input_delay (.A(therm[k]), .X(delayed));
        sg13g2_dfrbp_1 bit_register (.CLK(clk), .RESET_B(rst_n), .D(delayed),
                                     .Q(therm_capture[k]), .Q_N(therm_capture_n[k]));

        // An output that no vote reads drives an antenna diode alone, so
        // that its net is routed and annotated like the others. Synthesis
        // would drop a cell without outputs, hence keep.
        if (!read_as(k, 1'b0)) begin : true_unread
            (* keep *) sg13g2_antennanp load (.A(therm_capture[k]));
        end
        if (!read_as(k, 1'b1)) begin : inverted_unread
            (* keep *) sg13g2_antennanp load (.A(therm_capture_n[k]));
        end
    end

    // padded ends
    // Only the two high ends are read, because the vote of bit 1 is taken
    // true and that of bit 15 inverted.
    logic end_high, end_high_n;

    sg13g2_tiehi tie_end  (.L_HI(end_high));
    sg13g2_tiehi tie_end_n(.L_HI(end_high_n));

    assign padded   = {1'b0, therm_capture, end_high};
    assign padded_n = {end_high_n, therm_capture_n, 1'b0};

    // three-input bubble vote
    // Kit NAND cells, placed by hand so that every path from a capture flop
    // to a Gray register passes the same four gate levels. The majority of
    // the inverted bits is the inverted majority.
    for (genvar k = 1; k <= 15; k++) begin : vote
        logic [2:0]  side;
        logic [2:0]  product_n;

        assign side = INVERTED_VOTES[k] ? padded_n[k+1:k-1] : padded[k+1:k-1];

        sg13g2_nand2_1 lower_pair (.A(side[0]), .B(side[1]), .Y(product_n[0]));
        sg13g2_nand2_1 upper_pair (.A(side[1]), .B(side[2]), .Y(product_n[1]));
        sg13g2_nand2_1 outer_pair (.A(side[0]), .B(side[2]), .Y(product_n[2]));
        sg13g2_nand3_1 majority   (.A(product_n[0]), .B(product_n[1]), .C(product_n[2]),
                                   .Y(voted_side[k]));
    end

    // thermometer to Gray
    // Each comparator feeds exactly one Gray bit, so a comparator that resolves
    // late at the capture edge leaves one bit, and one code step, in doubt.
    // Every Gray bit is a NAND4 of NAND2 terms (voted[a] and not voted[b]),
    // with unused inputs tied high, so all four bits have the same depth.
    logic       high;
    logic [7:0] term_n;

    sg13g2_tiehi tie_high (.L_HI(high));

    sg13g2_nand2_1 term_1_3   (.A(voted_side[1]),  .B(voted_side[3]),  .Y(term_n[0]));
    sg13g2_nand2_1 term_5_7   (.A(voted_side[5]),  .B(voted_side[7]),  .Y(term_n[1]));
    sg13g2_nand2_1 term_9_11  (.A(voted_side[9]),  .B(voted_side[11]), .Y(term_n[2]));
    sg13g2_nand2_1 term_13_15 (.A(voted_side[13]), .B(voted_side[15]), .Y(term_n[3]));
    sg13g2_nand2_1 term_2_6   (.A(voted_side[2]),  .B(voted_side[6]),  .Y(term_n[4]));
    sg13g2_nand2_1 term_10_14 (.A(voted_side[10]), .B(voted_side[14]), .Y(term_n[5]));
    sg13g2_nand2_1 term_4_12  (.A(voted_side[4]),  .B(voted_side[12]), .Y(term_n[6]));
    sg13g2_nand2_1 term_8     (.A(voted_side[8]),  .B(high),           .Y(term_n[7]));

    sg13g2_nand4_1 gray_or_0 (.A(term_n[0]), .B(term_n[1]), .C(term_n[2]), .D(term_n[3]),
                             .Y(gray_next[0]));
    sg13g2_nand4_1 gray_or_1 (.A(term_n[4]), .B(term_n[5]), .C(high),      .D(high),
                             .Y(gray_next[1]));
    sg13g2_nand4_1 gray_or_2 (.A(term_n[6]), .B(high),      .C(high),      .D(high),
                             .Y(gray_next[2]));
    sg13g2_nand4_1 gray_or_3 (.A(term_n[7]), .B(high),      .C(high),      .D(high),
                             .Y(gray_next[3]));

    // retiming clock delay line
    // The Gray register's clock runs later than the capture clock by a line
    // of kit delay cells, long (dlygate4sd3), medium (dlygate4sd2) and short
    // ones (dlygate4sd1), then buf_1 cells as a finer trim, so that the vote
    // and encoder get more than a period and the skew follows the logic over
    // corners. The flow holds every cell under retime_delay with dont_touch.
    // The counts come from the flow's setup and hold slack (flow/sweep.sh,
    // design notes, section 8). A cell slower than the clock's high time
    // (dlygate4sd2 and dlygate4sd3 at the slow corner) swallows the pulse,
    // so the line keeps to the short cell there. Without SDF the cells have
    // no delay, and the Gray register still reads the value from before the
    // edge, because the clock passes fewer zero-delay cells than the vote
    // and encoder.
    localparam int RETIME_DELAY_CELLS = RETIME_LONG_CELLS + RETIME_MEDIUM_CELLS + RETIME_SHORT_CELLS;
    localparam int RETIME_STAGES      = RETIME_DELAY_CELLS + RETIME_TRIM_CELLS;

    logic [RETIME_STAGES:0] retime_tap;
    logic                   retime_clock;

    assign retime_tap[0] = clk;

    for (genvar k = 0; k < RETIME_STAGES; k++) begin : retime_delay
        if (k < RETIME_LONG_CELLS) begin : long_cell
            sg13g2_dlygate4sd3_1 stage (.A(retime_tap[k]), .X(retime_tap[k+1]));
        end else if (k < RETIME_LONG_CELLS + RETIME_MEDIUM_CELLS) begin : medium_cell
            sg13g2_dlygate4sd2_1 stage (.A(retime_tap[k]), .X(retime_tap[k+1]));
        end else if (k < RETIME_DELAY_CELLS) begin : short_cell
            sg13g2_dlygate4sd1_1 stage (.A(retime_tap[k]), .X(retime_tap[k+1]));
        end else begin : trim_cell
            sg13g2_buf_1 stage (.A(retime_tap[k]), .X(retime_tap[k+1]));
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
