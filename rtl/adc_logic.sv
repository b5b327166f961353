// ============================================================================
// adc_logic.sv  bubble vote, Gray capture and binary output
// ============================================================================
`timescale 1ps / 1ps

module adc_logic (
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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_capture <= 4'b0000;
            gray_retime  <= 4'b0000;
        end else begin
            gray_capture <= gray_next;
            gray_retime  <= gray_capture;
        end
    end

    // Gray to binary
    assign code[3] = gray_retime[3];
    assign code[2] = code[3] ^ gray_retime[2];
    assign code[1] = code[2] ^ gray_retime[1];
    assign code[0] = code[1] ^ gray_retime[0];

endmodule
