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

	// typical corner, from `signoff sim signoff/localclockcells.toml delays --corner typ`
	specify
		(posedge CLK => (Q : D)) = (0.125, 0.134);
		(posedge CLK => (Q_N : D)) = (0.175, 0.170);
		(negedge PRE_B => (Q : 1'b0)) = (0.086, 0.086);
		(negedge PRE_B => (Q_N : 1'b1)) = (0.127, 0.127);
	endspecify

endmodule
