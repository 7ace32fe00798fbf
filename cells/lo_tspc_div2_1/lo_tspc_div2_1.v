// lo_tspc_div2_1: Q toggles at each rising CLK edge; PRE_B low holds Q low and Q_N high
`timescale 1ns/1ps

module lo_tspc_div2_1 (CLK, PRE_B, Q, Q_N);

	input CLK, PRE_B;
	output Q, Q_N;
	reg state;

	always @(posedge CLK or negedge PRE_B)
		if (!PRE_B)
			state <= 1'b0;
		else
			state <= ~state;

	assign Q = state;
	assign Q_N = ~state;

	// typical corner, from `signoff sim signoff/localclockcells.toml delays_div2 --corner typ`
	specify
		(posedge CLK => (Q : Q_N)) = (0.110, 0.109);
		(posedge CLK => (Q_N : Q)) = (0.140, 0.146);
		(negedge PRE_B => (Q : 1'b0)) = (0.179, 0.179);
		(negedge PRE_B => (Q_N : 1'b1)) = (0.220, 0.220);
	endspecify

endmodule
