module adc_logic (clk,
    code,
    therm);
 input clk;
 output [1:0] code;
 input [2:1] therm;

 wire _00_;
 wire \retime_tap[1] ;

 sg13g2_dlygate4sd1_1 \retime_delay[0].short_cell.stage  (.A(clk),
    .X(\retime_tap[1] ));
 sg13g2_nand2_1 _10_ (.A(therm[1]),
    .B(therm[2]),
    .Y(_00_));
 sg13g2_inv_1 _11_ (.A(therm[2]),
    .Y(code[1]));
 sg13g2_dfrbpq_1 \gray_capture[0]$_DFF_PN0_  (.CLK(\retime_tap[1] ),
    .D(_00_),
    .RESET_B(clk),
    .Q(code[0]));
endmodule
