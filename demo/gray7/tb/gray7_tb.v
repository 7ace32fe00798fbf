// Testbench of the Gray counter: after the preset, G must step through the 7-bit Gray code, one bit an input period
`timescale 1ns/1ps

module gray7_tb;

	parameter real PERIOD = 5.0;
	parameter STEPS = 260;
	// G is sampled this long before each edge of INP
	parameter real MARGIN = 0.5;

	reg inp = 1'b0;
	reg pre_b;
	wire [6:0] g;

	integer step;
	integer errors = 0;
	integer changes = 0;
	reg [6:0] start, previous, expected, flipped, middle;
	reg [127:0] seen;

	gray7 dut (.INP(inp), .INN(~inp), .VBN(1'b1), .PRE_B(pre_b), .G(g));

	always #(PERIOD / 2) inp = ~inp;

	always @(g)
		changes = changes + 1;

	task error;
		input integer at;
		input [8*40-1:0] what;
		begin
			errors = errors + 1;
			if (errors <= 10)
				$display("step %0d: %0s (G = %b, expected %b)", at, what, g, expected);
		end
	endtask

	initial begin
		// power-up unknown, then preset with the clock running
		#(PERIOD / 8) pre_b = 1'b0;
		repeat (4) @(negedge inp);
		expected = 7'b0;
		if (g !== expected)
			error(0, "preset does not load 0000000");

		// release in the low phase of the clock
		#(PERIOD / 8) pre_b = 1'b1;
		#(PERIOD / 8);
		if (g !== expected)
			error(0, "state after release");
		start = g;
		previous = g;
		seen = 128'b0;
		seen[g] = 1'b1;
		changes = 0;

		for (step = 1; step <= STEPS; step = step + 1) begin
			@(posedge inp);
			#(PERIOD / 2 - MARGIN) middle = g;
			#(PERIOD / 2);
			expected = (step % 128) ^ ((step % 128) >> 1);
			flipped = g ^ previous;

			if (^g === 1'bx)
				error(step, "unknown bit");
			else begin
				if (g !== middle)
					error(step, "G changed in the second half period");
				if (flipped == 7'b0 || (flipped & (flipped - 1)) != 7'b0)
					error(step, "not exactly one bit changed");
				if (changes != 1)
					error(step, "G did not change exactly once");
				if (g != expected)
					error(step, "not the Gray code of the step");
				if (step % 128 == 0 && g != start)
					error(step, "not back at the start");
				if (step <= 128)
					seen[g] = 1'b1;
			end
			if (step == 128 && seen !== {128{1'b1}})
				error(step, "codes missing from the cycle");

			previous = g;
			changes = 0;
		end

		if (errors == 0) begin
			$display("gray7_tb PASS: %0d steps at %0.3f ns", STEPS, PERIOD);
			$finish;
		end
		$fatal(1, "gray7_tb FAIL: %0d errors in %0d steps at %0.3f ns", errors, STEPS, PERIOD);
	end

endmodule
