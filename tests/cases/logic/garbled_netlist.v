module adc_logic(clk, rst_n, therm, code);
  input clk;
  input rst_n;
  input [15:1] therm;
  output [3:0] code;
  sg13g2_dfrbpq_1 capture (
    .CLK(clk),
    .D(therm[8]
