// Asynchronous 7-bit Gray counter: a ripple of seven dividers (b0 to b6) counts the clock in binary, and each of
// g0 to g5 toggles when its bit of the ripple rises, so exactly one output bit changes each input period (G[6]
// is b6 itself). The clock enters as a CML pair through lo_cml2cmos_1, and PRE_B low loads 0000000.
`timescale 1ns/1ps

module gray7 (INP, INN, VBN, PRE_B, G);

	input INP, INN, VBN, PRE_B;
	output [6:0] G;

	wire clk;
	wire [6:0] ripple, ripple_n;
	wire [5:0] tog, tog_n;

	lo_cml2cmos_1 conv (.INP(INP), .INN(INN), .VBN(VBN), .Y(clk));

	// binary ripple
	lo_tspc_div2_1 b0 (.CLK(clk),         .PRE_B(PRE_B), .Q(ripple[0]), .Q_N(ripple_n[0]));
	lo_tspc_div2_1 b1 (.CLK(ripple_n[0]), .PRE_B(PRE_B), .Q(ripple[1]), .Q_N(ripple_n[1]));
	lo_tspc_div2_1 b2 (.CLK(ripple_n[1]), .PRE_B(PRE_B), .Q(ripple[2]), .Q_N(ripple_n[2]));
	lo_tspc_div2_1 b3 (.CLK(ripple_n[2]), .PRE_B(PRE_B), .Q(ripple[3]), .Q_N(ripple_n[3]));
	lo_tspc_div2_1 b4 (.CLK(ripple_n[3]), .PRE_B(PRE_B), .Q(ripple[4]), .Q_N(ripple_n[4]));
	lo_tspc_div2_1 b5 (.CLK(ripple_n[4]), .PRE_B(PRE_B), .Q(ripple[5]), .Q_N(ripple_n[5]));
	lo_tspc_div2_1 b6 (.CLK(ripple_n[5]), .PRE_B(PRE_B), .Q(ripple[6]), .Q_N(ripple_n[6]));

	// toggle stages; TSPC where the clock is fast, MTSPC from f/16 down
	lo_tspc_dfsbp_1  g0 (.CLK(ripple[0]), .D(tog_n[0]), .PRE_B(PRE_B), .Q(tog[0]), .Q_N(tog_n[0]));
	lo_tspc_dfsbp_1  g1 (.CLK(ripple[1]), .D(tog_n[1]), .PRE_B(PRE_B), .Q(tog[1]), .Q_N(tog_n[1]));
	lo_tspc_dfsbp_1  g2 (.CLK(ripple[2]), .D(tog_n[2]), .PRE_B(PRE_B), .Q(tog[2]), .Q_N(tog_n[2]));
	lo_mtspc_dfsbp_1 g3 (.CLK(ripple[3]), .D(tog_n[3]), .PRE_B(PRE_B), .Q(tog[3]), .Q_N(tog_n[3]));
	lo_mtspc_dfsbp_1 g4 (.CLK(ripple[4]), .D(tog_n[4]), .PRE_B(PRE_B), .Q(tog[4]), .Q_N(tog_n[4]));
	lo_mtspc_dfsbp_1 g5 (.CLK(ripple[5]), .D(tog_n[5]), .PRE_B(PRE_B), .Q(tog[5]), .Q_N(tog_n[5]));

	// output buffers from the kit
	sg13g2_buf_2 out0 (.A(tog[0]), .X(G[0]));
	sg13g2_buf_2 out1 (.A(tog[1]), .X(G[1]));
	sg13g2_buf_2 out2 (.A(tog[2]), .X(G[2]));
	sg13g2_buf_2 out3 (.A(tog[3]), .X(G[3]));
	sg13g2_buf_2 out4 (.A(tog[4]), .X(G[4]));
	sg13g2_buf_2 out5 (.A(tog[5]), .X(G[5]));
	sg13g2_buf_2 out6 (.A(ripple[6]), .X(G[6]));

endmodule
