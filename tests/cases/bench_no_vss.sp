* stand-in for lo_tspc_dfsbp_1 without its VSS port
.subckt lo_tspc_dfsbp_1 CLK D PRE_B Q Q_N VDD
Rq Q 0 1k
Rq_n Q_N VDD 1k
.ends
