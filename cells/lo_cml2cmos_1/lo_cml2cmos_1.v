// lo_cml2cmos_1: CML to CMOS converter; Y is high when INP is above INN. The pair is meant to switch together,
// and with INP equal to INN the cell keeps its last output through its hysteresis, which this model does not
// describe.
`timescale 1ns/1ps

module lo_cml2cmos_1 (INP, INN, VBN, Y);

	input INP, INN, VBN;
	output Y;

	assign Y = INP & ~INN;

	specify
		(INP => Y) = (0.2, 0.2);
		(INN => Y) = (0.2, 0.2);
	endspecify

endmodule
