* stand-in for lo_tspc_div2_1 with an inner node that runs away once CLK rises, so the transient stops
.subckt lo_tspc_div2_1 CLK PRE_B Q Q_N VDD VSS
Brunaway 0 runaway I = {1e-3 * (v(CLK, VSS) > vdd / 2) + 1e-2 * v(runaway) * v(runaway)}
Crunaway runaway 0 1p
Rrunaway runaway 0 1meg
Rq Q VSS 1k
Rq_n Q_N VDD 1k
.ends
