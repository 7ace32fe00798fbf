* stand-in for lo_tspc_div2_1: set supply current at each static CLK level while PRE_B is low
* current_clk1 and current_clk0 in uA; edge_cap draws supply charge at input edges
.subckt lo_tspc_div2_1 CLK PRE_B Q Q_N VDD VSS

* static current of the state
Bstate state 0 V = {v(PRE_B, VSS) > vdd / 2 ? 0 : (v(CLK, VSS) > vdd / 2 ? current_clk1 : current_clk0)}
Bsupply VDD VSS I = {1e-6 * v(state) + edge_cap * (abs(ddt(v(CLK, VSS))) + abs(ddt(v(PRE_B, VSS))))}

* preset outputs
Rq Q VSS 1k
Rq_n Q_N VDD 1k
.ends
