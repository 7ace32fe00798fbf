* lo_tspc_div2_1 delays at half vdd, 30 ps input edges, 5 fF on Q and Q_N
.param tedge=30p tclk=2n

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vclk clk 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
Vpre pre_b 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd} 6.25n {vdd} {6.25n+tedge} 0)

Xdut clk pre_b q q_n vdd vss lo_tspc_div2_1
Cq q 0 5f
Cqn q_n 0 5f

.tran 1p 8n

* CLK rises at 1, 3 and 5 ns, so Q rises, falls and rises; PRE_B falls at 6.25 ns with Q high and CLK low.
* Each output edge is searched from its own input edge on, so an early edge cannot give a negative delay.
.meas tran clk_q_rise trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} td=1n rise=1
.meas tran clk_q_fall trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} td=3n fall=1
.meas tran clk_q_n_fall trig v(clk) val={vdd/2} rise=1 targ v(q_n) val={vdd/2} td=1n fall=1
.meas tran clk_q_n_rise trig v(clk) val={vdd/2} rise=2 targ v(q_n) val={vdd/2} td=3n rise=1
.meas tran pre_b_q_fall trig v(pre_b) val={vdd/2} fall=1 targ v(q) val={vdd/2} td=6.25n fall=1
.meas tran pre_b_q_n_rise trig v(pre_b) val={vdd/2} fall=1 targ v(q_n) val={vdd/2} td=6.25n rise=1
.meas tran clk_q_rise_ps param='1e12*clk_q_rise'
.meas tran clk_q_fall_ps param='1e12*clk_q_fall'
.meas tran clk_q_n_rise_ps param='1e12*clk_q_n_rise'
.meas tran clk_q_n_fall_ps param='1e12*clk_q_n_fall'
.meas tran pre_b_q_fall_ps param='1e12*pre_b_q_fall'
.meas tran pre_b_q_n_rise_ps param='1e12*pre_b_q_n_rise'

.control
set num_threads=1
.endc
.end
