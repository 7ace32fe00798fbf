* stand-in for lo_tspc_div2_1 without its VSS port
.subckt lo_tspc_div2_1 CLK PRE_B Q Q_N VDD
Rq Q 0 1k
Rq_n Q_N VDD 1k
.ends
