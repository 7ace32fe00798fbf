* lo_cml2cmos_1 clocking lo_tspc_div2_1, whose Q and Q_N each clock another, 1 to 10 GHz
.param cm={vdd-0.2} freq=1g

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* VBN stands in for the bias cell: 50 uA from ground into a diode-connected unit, so it never flows in VDD
IREF 0 vbn 50u
XMB vbn vbn 0 0 sg13_lv_nmos w=5.1u l=0.2u ng=4

Vinp inp 0 sin({cm} 0.1 {freq})
Vinn inn 0 sin({cm} -0.1 {freq})
* PRE_B released 1.25 input periods in
Vpre pre_b 0 pulse(0 {vdd} {1.25/freq} 20p 20p 1 2)

Xconv inp inn vbn clk vdd vss lo_cml2cmos_1
Xdut clk pre_b q q_n vdd vss lo_tspc_div2_1
Xload_q q pre_b q1 q1_n vdd vss lo_tspc_div2_1
Xload_qn q_n pre_b q2 q2_n vdd vss lo_tspc_div2_1

* wiring
Cclk clk 0 1.5f
Cq q 0 1.5f
Cqn q_n 0 1.5f
Cq1 q1 0 1.5f
Cq1n q1_n 0 1.5f
Cq2 q2 0 1.5f
Cq2n q2_n 0 1.5f

* 19 grid points of 0.5 GHz, each 10 cycles to settle and 16 judged; cml_rates.py judges the waves
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0
while point < 19
  let hz = 1e9 + 0.5e9*point
  alterparam freq = $&hz
  reset
  let tstop = 26/hz
  let tmax = 1/hz/47
  tran $&tmax $&tstop 0 $&tmax
  wrdata chain_{$&point}.txt v(q) v(q1) v(q2) v(vdd) v(clk)
  let point = point + 1
end
.endc
.end
