* lo_tspc_dfsbp_1 supply current with PRE_B low, at each static CLK and D (after four clock edges)
.param tedge=30p

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* clock edges at 1 to 4 ns capture D = 1, 0, 1, 1, so Q = 1 when PRE_B falls with CLK high
Vclk clk 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 1.5n {vdd} {1.5n+tedge} 0 2n 0 {2n+tedge} {vdd} 2.5n {vdd}
+ {2.5n+tedge} 0 3n 0 {3n+tedge} {vdd} 3.5n {vdd} {3.5n+tedge} 0 4n 0 {4n+tedge} {vdd}
+ 24n {vdd} {24n+tedge} 0)
Vd d 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd} 1.5n {vdd} {1.5n+tedge} 0 2.5n 0 {2.5n+tedge} {vdd}
+ 14n {vdd} {14n+tedge} 0 34n 0 {34n+tedge} {vdd})
Vpre pre_b 0 pwl(0 {vdd} 4.25n {vdd} {4.25n+tedge} 0)

Xdut clk d pre_b q q_n vdd vss lo_tspc_dfsbp_1
Cq q 0 5f
Cqn q_n 0 5f

* Gear integration, because trapezoidal ringing in the supply current swamps the leakage
.option method=gear
* long steps in the holds, since many equal steps let the time grid drift off the next edge time
.tran 10p 45n 0 100p

* states held 10 ns each, current averaged over the last 4 ns
.meas tran idd_clk1_d1_ua avg par('-1e6*i(vsup)') from=10n to=14n
.meas tran idd_clk1_d0_ua avg par('-1e6*i(vsup)') from=20n to=24n
.meas tran idd_clk0_d0_ua avg par('-1e6*i(vsup)') from=30n to=34n
.meas tran idd_clk0_d1_ua avg par('-1e6*i(vsup)') from=40n to=44n
.meas tran idd_ua param='max(max(idd_clk1_d1_ua, idd_clk1_d0_ua), max(idd_clk0_d0_ua, idd_clk0_d1_ua))'

.control
set num_threads=1
.endc
.end
