* lo_tspc_dfsbp_1 delays at half vdd, 30 ps input edges, 5 fF on Q and Q_N
.param tedge=30p tclk=2n

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vclk clk 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
Vd d 0 pwl(0 {vdd} 4.5n {vdd} {4.5n+tedge} 0 6.5n 0 {6.5n+tedge} {vdd})
Vpre pre_b 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd} 8.25n {vdd} {8.25n+tedge} 0)

Xdut clk d pre_b q q_n vdd vss lo_tspc_dfsbp_1
Cq q 0 5f
Cqn q_n 0 5f

.tran 1p 10n

* CLK rises at 1, 3, 5 and 7 ns taking D = 1, 1, 0, 1; PRE_B falls at 8.25 ns with Q high and CLK low.
* Each output edge is searched from its own input edge on, so an early edge cannot give a negative delay.
.meas tran clk_q_rise trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} td=1n rise=1
.meas tran clk_q_fall trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} td=5n fall=1
.meas tran clk_q_n_fall trig v(clk) val={vdd/2} rise=1 targ v(q_n) val={vdd/2} td=1n fall=1
.meas tran clk_q_n_rise trig v(clk) val={vdd/2} rise=3 targ v(q_n) val={vdd/2} td=5n rise=1
.meas tran pre_b_q_fall trig v(pre_b) val={vdd/2} fall=1 targ v(q) val={vdd/2} td=8.25n fall=1
.meas tran pre_b_q_n_rise trig v(pre_b) val={vdd/2} fall=1 targ v(q_n) val={vdd/2} td=8.25n rise=1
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
