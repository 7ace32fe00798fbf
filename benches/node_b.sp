* node b of lo_tspc_dfsbp_1 and lo_mtspc_dfsbp_1, D low, CLK at 1 GHz, 100 cycles after PRE_B is released
.param tclk=1n tedge=30p tpre=3.2n

* a supply for each cell, so node_b.py can average their currents apart
Vtspc vdd_tspc 0 {vdd}
Vmtspc vdd_mtspc 0 {vdd}
Vgnd vss 0 0

* a clock source for each cell too: what charges its CLK pin is what a clock driver draws from its supply
Vclk clk 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tclk/2-tedge} {tclk})
Vclkm clkm 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tclk/2-tedge} {tclk})
Vd d 0 0
* released 0.2 ns into a CLK low phase, after three CLK highs that leave b of lo_mtspc_dfsbp_1 low
Vpre pre_b 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd})

Xtspc clk d pre_b q_tspc qn_tspc vdd_tspc vss lo_tspc_dfsbp_1
Xmtspc clkm d pre_b q_mtspc qn_mtspc vdd_mtspc vss lo_mtspc_dfsbp_1

* 1.5 fF of wiring and 4.5 fF for the CLK pin of a following lo_mtspc_dfsbp_1
Cq_tspc q_tspc 0 6f
Cqn_tspc qn_tspc 0 6f
Cq_mtspc q_mtspc 0 6f
Cqn_mtspc qn_mtspc 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 104n 0 10p
wrdata node_b.txt v(clk) v(pre_b) v(xtspc.b) v(xmtspc.b) v(vdd_tspc) v(vdd_mtspc) i(vtspc) i(vmtspc) i(vclk) i(vclkm)
.endc
.end
