// two ripple stages and their output buffers, for the SPEF and deck tests of demo/gray7/hot_run.py
module pair (CLK, PRE_B, Q);

	input CLK, PRE_B;
	output [1:0] Q;

	wire [1:0] ripple, ripple_n;

	lo_tspc_div2_1 b0 (.CLK(CLK),      .PRE_B(PRE_B), .Q(ripple[0]), .Q_N(ripple_n[0]));
	lo_tspc_div2_1 b1 (.CLK(ripple_n[0]), .PRE_B(PRE_B), .Q(ripple[1]), .Q_N(ripple_n[1]));

	sg13g2_buf_2 out0 (.A(ripple[0]), .X(Q[0]));
	sg13g2_buf_2 out1 (.A(ripple[1]), .X(Q[1]));

endmodule
