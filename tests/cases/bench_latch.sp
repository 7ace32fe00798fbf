* stand-in for lo_tspc_dfsbp_1 that is a latch, transparent while CLK is low, instead of a flip-flop
.subckt lo_tspc_dfsbp_1 CLK D PRE_B Q Q_N VDD VSS
Bstate 0 state I = {1e-3 * (v(PRE_B, VSS) > vdd / 2 ? (v(CLK, VSS) < vdd / 2) * (v(D, VSS) / vdd - v(state)) : -v(state))}
Cstate state 0 1f
Bq Q VSS V = {vdd * v(state)}
Bq_n Q_N VSS V = {vdd * (1 - v(state))}
.ends
