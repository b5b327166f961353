// written as the flow writes a routed netlist: escaped names and fillers
module logic(clk, therm, y);
  input clk;
  input [2:1] therm;
  output y;
  wire \stage[0] ;
  fill FILLER_0_0 ();
  nand2 _1_ (.A(\therm[1] ), .B(clk), .Y(y));
  aoi21 _2_ (.A1(clk), .A2(\therm[2] ), .B1(\stage[0] ), .Y(\stage[0] ));
endmodule
