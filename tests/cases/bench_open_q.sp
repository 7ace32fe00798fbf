* stand-in for lo_tspc_dfsbp_1 with Q connected to nothing inside, as an extraction with a floating output gives
.subckt lo_tspc_dfsbp_1 CLK D PRE_B Q Q_N VDD VSS
Rq_n Q_N VDD 1k
.ends
