// lo_tspc_dfsbp_1: rising-edge D flip-flop; PRE_B low holds Q low and Q_N high
`timescale 1ns/1ps

module lo_tspc_dfsbp_1 (CLK, D, PRE_B, Q, Q_N);

	input CLK, D, PRE_B;
	output Q, Q_N;
	reg state;

	always @(posedge CLK or negedge PRE_B)
		if (!PRE_B)
			state <= 1'b0;
		else
			state <= D;

	assign Q = state;
	assign Q_N = ~state;

	specify
		(posedge CLK => (Q : D)) = (0.060, 0.060);
		(posedge CLK => (Q_N : D)) = (0.080, 0.080);
		(negedge PRE_B => (Q : 1'b0)) = (0.060, 0.060);
		(negedge PRE_B => (Q_N : 1'b1)) = (0.080, 0.080);
		$setuphold (posedge CLK, posedge D, 0.020, 0.020);
		$setuphold (posedge CLK, negedge D, 0.020, 0.020);
		$recrem (posedge PRE_B, posedge CLK, 0.020, 0.020);
		$width (posedge CLK, 0.050);
		$width (negedge CLK, 0.050);
		$width (negedge PRE_B, 0.050);
	endspecify

endmodule
