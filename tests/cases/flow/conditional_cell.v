// ============================================================================
// conditional_cell.v  cell model with conditional timing paths
// ============================================================================
module cell_a22oi (Y, A1, A2, B1, B2);
	output Y;
	input A1, A2, B1, B2;

	assign Y = ~((A1 & A2) | (B1 & B2));

	specify
		if (A1 == 1'b1 && B1 == 1'b1)
			(posedge A2 => (Y : A2)) = (0.0,0.0);
		ifnone 
			(posedge A2 => (Y : A2)) = (0.0,0.0);
		if ((A1 == 1'b1 && A2 == 1'b0))
			(posedge B1 => (Y : B1)) = (0.0,0.0);
		if ((A1 == 1'b0 && A2 == 1'b1))
			(posedge B1 => (Y : B1)) = (0.0,0.0);
		(posedge B2 => (Y : B2)) = (0.0,0.0);
	endspecify
endmodule
