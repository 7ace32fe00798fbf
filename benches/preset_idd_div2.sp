* lo_tspc_div2_1 supply current with PRE_B low, at each static CLK (after four clock edges)
.param tedge=30p

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* edges at 1 to 4 ns leave Q = 0 and Q_N = 1, so D = 1 inside; PRE_B falls with CLK high
Vclk clk 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 1.5n {vdd} {1.5n+tedge} 0 2n 0 {2n+tedge} {vdd} 2.5n {vdd}
+ {2.5n+tedge} 0 3n 0 {3n+tedge} {vdd} 3.5n {vdd} {3.5n+tedge} 0 4n 0 {4n+tedge} {vdd}
+ 14n {vdd} {14n+tedge} 0)
Vpre pre_b 0 pwl(0 {vdd} 4.25n {vdd} {4.25n+tedge} 0)

Xdut clk pre_b q q_n vdd vss lo_tspc_div2_1
Cq q 0 5f
Cqn q_n 0 5f

* Gear integration, because trapezoidal ringing in the supply current swamps the leakage
.option method=gear
.tran 10p 25n 0 100p

* states held 10 ns each, current averaged over the last 4 ns
.meas tran idd_clk1_ua avg par('-1e6*i(vsup)') from=10n to=14n
.meas tran idd_clk0_ua avg par('-1e6*i(vsup)') from=20n to=24n
.meas tran idd_ua param='max(idd_clk1_ua, idd_clk0_ua)'

.control
set num_threads=1
.endc
.end
