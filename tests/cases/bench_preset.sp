* stand-in for lo_tspc_dfsbp_1: set supply current in each static CLK and D state while PRE_B is low
* current_clk1_d1, current_clk1_d0, current_clk0_d0 and current_clk0_d1 in uA; edge_cap draws supply charge at input edges
.subckt lo_tspc_dfsbp_1 CLK D PRE_B Q Q_N VDD VSS

* static current of the state
Bstate state 0 V = {v(PRE_B, VSS) > vdd / 2 ? 0 :
+ v(CLK, VSS) > vdd / 2 ? (v(D, VSS) > vdd / 2 ? current_clk1_d1 : current_clk1_d0)
+ : (v(D, VSS) > vdd / 2 ? current_clk0_d1 : current_clk0_d0)}
Bsupply VDD VSS I = {1e-6 * v(state) + edge_cap * (abs(ddt(v(CLK, VSS))) + abs(ddt(v(D, VSS))) + abs(ddt(v(PRE_B, VSS))))}

* preset outputs
Rq Q VSS 1k
Rq_n Q_N VDD 1k
.ends
