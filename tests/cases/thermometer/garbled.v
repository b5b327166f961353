module logic(therm, y);
  input [2:1] therm;
  nand2 _1_ (.A(therm[1]), .B(therm[2]) .Y(y));
  this is not verilog;
endmodule
