// ============================================================================
// no_reset_logic.v  logic stand-in whose output register has no reset
// ============================================================================
module adc_logic (clk, rst_n, therm, code);
  input clk;
  input rst_n;
  input [15:1] therm;
  output reg [3:0] code;

  always @(posedge clk)
    code <= therm[4:1];
endmodule
