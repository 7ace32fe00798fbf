* stand-in for lo_tspc_div2_1: ideal divider with set delays from CLK and PRE_B to Q and Q_N
* delay_q_rise, delay_q_fall, delay_qn_rise, delay_qn_fall (from CLK), delay_pre_q and delay_pre_qn (from PRE_B), in ps
.subckt lo_tspc_div2_1 CLK PRE_B Q Q_N VDD VSS

* input levels, linear through the input edges
Bclk clk_level 0 V = {min(max(v(CLK, VSS) / vdd, 0), 1)}
Bpre pre_level 0 V = {min(max(v(PRE_B, VSS) / vdd, 0), 1)}

* master follows the inverse of the slave while CLK is low, slave follows the master while CLK is high
* PRE_B low clears both with a 1 ns time constant, slow enough that the PRE_B lines alone time Q and Q_N
Bmaster 0 master I = {1e-3 * (v(pre_level) > 0.5 ? (v(clk_level) < 0.01) * (1 - v(slave) - v(master)) : -1e-3 * v(master))}
Cmaster master 0 1f
Bslave 0 slave I = {1e-3 * (v(pre_level) > 0.5 ? (v(clk_level) > 0.99) * (v(master) - v(slave)) : -1e-3 * v(slave))}
Cslave slave 0 1f

* The state moves from the slave to the master along the CLK edge itself, so it crosses half where CLK does.
Bstate state 0 V = {v(slave) + (v(master) - v(slave)) * v(clk_level)}

* matched delay lines
Tq_rise state 0 q_rise 0 Z0=50 TD={delay_q_rise * 1e-12}
Rq_rise q_rise 0 50
Tq_fall state 0 q_fall 0 Z0=50 TD={delay_q_fall * 1e-12}
Rq_fall q_fall 0 50
Tqn_rise state 0 qn_rise 0 Z0=50 TD={delay_qn_rise * 1e-12}
Rqn_rise qn_rise 0 50
Tqn_fall state 0 qn_fall 0 Z0=50 TD={delay_qn_fall * 1e-12}
Rqn_fall qn_fall 0 50
Tpre_q pre_level 0 pre_q 0 Z0=50 TD={delay_pre_q * 1e-12}
Rpre_q pre_q 0 50
Tpre_qn pre_level 0 pre_qn 0 Z0=50 TD={delay_pre_qn * 1e-12}
Rpre_qn pre_qn 0 50

* An edge waits for the later of its two lines when it is the slower edge, and for the earlier otherwise.
Bq Q VSS V = {vdd * min(delay_q_rise > delay_q_fall ? min(v(q_rise), v(q_fall)) : max(v(q_rise), v(q_fall)), v(pre_q))}
Bq_n Q_N VSS V = {vdd * max(delay_qn_rise > delay_qn_fall ? 1 - max(v(qn_rise), v(qn_fall)) : 1 - min(v(qn_rise), v(qn_fall)), 1 - v(pre_qn))}
.ends
