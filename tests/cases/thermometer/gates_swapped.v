/* two thermometer inputs; therm[1] drives the heavier load */

module logic(clk, therm, y);
  input clk;
  input [2:1] therm;
  output [1:0] y;
  wire _0_;
  wire tap;
  assign tap = therm[2];
  nand2 _9_ (
    .A(therm[2]),
    .B(clk),
    .Y(y[0])
  );
  nand2 _2_ (
    .A(clk),
    .B(therm[1]),
    .Y(_0_)
  );
  aoi21 _3_ (
    .A1(_0_),
    .A2(therm[1]),
    .B1(clk),
    .Y(y[1])
  );
endmodule
