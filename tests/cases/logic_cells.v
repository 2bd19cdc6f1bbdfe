`timescale 1ns/10ps
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule

module sg13g2_buf_1 (X, A);
	output X;
	input A;
	buf (X, A);
endmodule
