* lo_tspc_dfsbp_1 gating: D low from 2 ns, CLK at 1 GHz, PRE_B falls at 8.25 ns; Q and Q_N measured from 4 ns
.param tclk=1n tedge=30p tpre=8.25n tskip=4n tstop=15.75n

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vclk clk 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tclk/2-tedge} {tclk})
* D = 1 for the first two edges proves that Q and Q_N are driven before the measured window
Vd d 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 2n {vdd} {2n+tedge} 0)
Vpre pre_b 0 pwl(0 {vdd} {tpre} {vdd} {tpre+tedge} 0)

* light and full load
Xlight clk d pre_b q_light qn_light vdd vss lo_tspc_dfsbp_1
Cq_light q_light 0 1f
Cqn_light qn_light 0 1f
Xfull clk d pre_b q_full qn_full vdd vss lo_tspc_dfsbp_1
Cq_full q_full 0 15f
Cqn_full qn_full 0 15f

* Steps of at most 10 ps. With 2 ps steps the time grid drifted far enough from an edge time that
* ngspice took a step of 1e-22 s to reach it and stopped with 'timestep too small'.
.tran 1p {tstop} 0 10p

.meas tran q_light_max max v(q_light) from={tskip} to={tstop}
.meas tran q_light_min min v(q_light) from={tskip} to={tstop}
.meas tran qn_light_max max v(qn_light) from={tskip} to={tstop}
.meas tran qn_light_min min v(qn_light) from={tskip} to={tstop}
.meas tran q_full_max max v(q_full) from={tskip} to={tstop}
.meas tran q_full_min min v(q_full) from={tskip} to={tstop}
.meas tran qn_full_max max v(qn_full) from={tskip} to={tstop}
.meas tran qn_full_min min v(qn_full) from={tskip} to={tstop}
.meas tran dev_frac_light param='max(max(abs(q_light_max), abs(q_light_min)), max(abs(vdd-qn_light_min), abs(qn_light_max-vdd)))/vdd'
.meas tran dev_frac_full param='max(max(abs(q_full_max), abs(q_full_min)), max(abs(vdd-qn_full_min), abs(qn_full_max-vdd)))/vdd'
.meas tran q_light_high max v(q_light) from=1.8n to=2.4n
.meas tran qn_light_low min v(qn_light) from=1.8n to=2.4n
.meas tran q_full_high max v(q_full) from=1.8n to=2.4n
.meas tran qn_full_low min v(qn_full) from=1.8n to=2.4n
.meas tran driven param='min(min(q_light_high, q_full_high), vdd-max(qn_light_low, qn_full_low))/vdd'
* an output that never reached its rail while D was high counts as the worst excursion
.meas tran dev_frac param='driven > 0.9 ? max(dev_frac_light, dev_frac_full) : 1'

.control
set num_threads=1
.endc
.end
