// lo_mtspc_dfsbp_1: rising-edge D flip-flop; PRE_B low holds Q low and Q_N high
`timescale 1ns/1ps

module lo_mtspc_dfsbp_1 (CLK, D, PRE_B, Q, Q_N);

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

	// typical corner, from `signoff sim signoff/localclockcells.toml delays_mtspc --corner typ`
	specify
		(posedge CLK => (Q : D)) = (0.111, 0.120);
		(posedge CLK => (Q_N : D)) = (0.161, 0.155);
		(negedge PRE_B => (Q : 1'b0)) = (0.076, 0.076);
		(negedge PRE_B => (Q_N : 1'b1)) = (0.116, 0.116);
	endspecify

endmodule
