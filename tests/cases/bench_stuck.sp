* stand-in for lo_tspc_dfsbp_1 whose outputs never switch: Q held low and Q_N high
.subckt lo_tspc_dfsbp_1 CLK D PRE_B Q Q_N VDD VSS
Rq Q VSS 1k
Rq_n Q_N VDD 1k
.ends
