* fmin: longest clock phase that keeps the state of lo_tspc_dfsbp_1, lo_mtspc_dfsbp_1 and lo_tspc_div2_1
.param tr=30p
.param len_tspc_high0_steady=2n len_tspc_high0_changed=2n len_tspc_high1_steady=2n len_tspc_high1_changed=2n
.param len_tspc_low0_steady=2n len_tspc_low0_changed=2n len_tspc_low1_steady=2n len_tspc_low1_changed=2n
.param len_mtspc_high0_steady=2n len_mtspc_high0_changed=2n len_mtspc_high1_steady=2n len_mtspc_high1_changed=2n
.param len_mtspc_low0_steady=2n len_mtspc_low0_changed=2n len_mtspc_low1_steady=2n len_mtspc_low1_changed=2n
.param len_div2_high0=2n len_div2_high1=2n len_div2_low0=2n len_div2_low1=2n

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vpre pre_b 0 pwl(0 0 0.5n 0 {0.5n+tr} {vdd})
* the dividers that store 0 at 5 ns skip the edge at 1 ns
Vpre_late pre_b_late 0 pwl(0 0 2.5n 0 {2.5n+tr} {vdd})

* Rising edges at 1, 3 and 5 ns, then a phase of length len stretched from 5 ns (high) or 6 ns (low), so the
* next rising edge is at 6 ns + len. The flat points after it are breakpoints, so the judged window has samples.
.subckt clock_high clk len=2n
Vclk clk 0 pwl(0 0 1n 0 {1n+tr} {vdd} 2n {vdd} {2n+tr} 0 3n 0 {3n+tr} {vdd} 4n {vdd} {4n+tr} 0
+ 5n 0 {5n+tr} {vdd} {5n+len} {vdd} {5n+len+tr} 0
+ {6n+len} 0 {6n+len+tr} {vdd} {6.4n+len} {vdd} {6.5n+len} {vdd} {6.6n+len} {vdd})
.ends

.subckt clock_low clk len=2n
Vclk clk 0 pwl(0 0 1n 0 {1n+tr} {vdd} 2n {vdd} {2n+tr} 0 3n 0 {3n+tr} {vdd} 4n {vdd} {4n+tr} 0
+ 5n 0 {5n+tr} {vdd} 6n {vdd} {6n+tr} 0
+ {6n+len} 0 {6n+len+tr} {vdd} {6.4n+len} {vdd} {6.5n+len} {vdd} {6.6n+len} {vdd})
.ends

* D stores the complement at 1 and 3 ns and the value at 5 ns. data_changed flips it 100 ps after the edge at
* time at, the one that starts the stretched phase.
.subckt data_steady d stored=0
Vd d 0 pwl(0 {vdd*(1-stored)} 4.2n {vdd*(1-stored)} {4.2n+tr} {vdd*stored})
.ends

.subckt data_changed d stored=0 at=5n
Vd d 0 pwl(0 {vdd*(1-stored)} 4.2n {vdd*(1-stored)} {4.2n+tr} {vdd*stored}
+ {at+100p} {vdd*stored} {at+100p+tr} {vdd*(1-stored)})
.ends

* lo_tspc_dfsbp_1
Xclk_tspc_high0_steady clk_tspc_high0_steady clock_high len={len_tspc_high0_steady}
Xd_tspc_high0_steady d_tspc_high0_steady data_steady stored=0
Xtspc_high0_steady clk_tspc_high0_steady d_tspc_high0_steady pre_b q_tspc_high0_steady q_n_tspc_high0_steady vdd vss lo_tspc_dfsbp_1
Xclk_tspc_high0_changed clk_tspc_high0_changed clock_high len={len_tspc_high0_changed}
Xd_tspc_high0_changed d_tspc_high0_changed data_changed stored=0 at=5n
Xtspc_high0_changed clk_tspc_high0_changed d_tspc_high0_changed pre_b q_tspc_high0_changed q_n_tspc_high0_changed vdd vss lo_tspc_dfsbp_1
Xclk_tspc_high1_steady clk_tspc_high1_steady clock_high len={len_tspc_high1_steady}
Xd_tspc_high1_steady d_tspc_high1_steady data_steady stored=1
Xtspc_high1_steady clk_tspc_high1_steady d_tspc_high1_steady pre_b q_tspc_high1_steady q_n_tspc_high1_steady vdd vss lo_tspc_dfsbp_1
Xclk_tspc_high1_changed clk_tspc_high1_changed clock_high len={len_tspc_high1_changed}
Xd_tspc_high1_changed d_tspc_high1_changed data_changed stored=1 at=5n
Xtspc_high1_changed clk_tspc_high1_changed d_tspc_high1_changed pre_b q_tspc_high1_changed q_n_tspc_high1_changed vdd vss lo_tspc_dfsbp_1
Xclk_tspc_low0_steady clk_tspc_low0_steady clock_low len={len_tspc_low0_steady}
Xd_tspc_low0_steady d_tspc_low0_steady data_steady stored=0
Xtspc_low0_steady clk_tspc_low0_steady d_tspc_low0_steady pre_b q_tspc_low0_steady q_n_tspc_low0_steady vdd vss lo_tspc_dfsbp_1
Xclk_tspc_low0_changed clk_tspc_low0_changed clock_low len={len_tspc_low0_changed}
Xd_tspc_low0_changed d_tspc_low0_changed data_changed stored=0 at=6n
Xtspc_low0_changed clk_tspc_low0_changed d_tspc_low0_changed pre_b q_tspc_low0_changed q_n_tspc_low0_changed vdd vss lo_tspc_dfsbp_1
Xclk_tspc_low1_steady clk_tspc_low1_steady clock_low len={len_tspc_low1_steady}
Xd_tspc_low1_steady d_tspc_low1_steady data_steady stored=1
Xtspc_low1_steady clk_tspc_low1_steady d_tspc_low1_steady pre_b q_tspc_low1_steady q_n_tspc_low1_steady vdd vss lo_tspc_dfsbp_1
Xclk_tspc_low1_changed clk_tspc_low1_changed clock_low len={len_tspc_low1_changed}
Xd_tspc_low1_changed d_tspc_low1_changed data_changed stored=1 at=6n
Xtspc_low1_changed clk_tspc_low1_changed d_tspc_low1_changed pre_b q_tspc_low1_changed q_n_tspc_low1_changed vdd vss lo_tspc_dfsbp_1

* lo_mtspc_dfsbp_1
Xclk_mtspc_high0_steady clk_mtspc_high0_steady clock_high len={len_mtspc_high0_steady}
Xd_mtspc_high0_steady d_mtspc_high0_steady data_steady stored=0
Xmtspc_high0_steady clk_mtspc_high0_steady d_mtspc_high0_steady pre_b q_mtspc_high0_steady q_n_mtspc_high0_steady vdd vss lo_mtspc_dfsbp_1
Xclk_mtspc_high0_changed clk_mtspc_high0_changed clock_high len={len_mtspc_high0_changed}
Xd_mtspc_high0_changed d_mtspc_high0_changed data_changed stored=0 at=5n
Xmtspc_high0_changed clk_mtspc_high0_changed d_mtspc_high0_changed pre_b q_mtspc_high0_changed q_n_mtspc_high0_changed vdd vss lo_mtspc_dfsbp_1
Xclk_mtspc_high1_steady clk_mtspc_high1_steady clock_high len={len_mtspc_high1_steady}
Xd_mtspc_high1_steady d_mtspc_high1_steady data_steady stored=1
Xmtspc_high1_steady clk_mtspc_high1_steady d_mtspc_high1_steady pre_b q_mtspc_high1_steady q_n_mtspc_high1_steady vdd vss lo_mtspc_dfsbp_1
Xclk_mtspc_high1_changed clk_mtspc_high1_changed clock_high len={len_mtspc_high1_changed}
Xd_mtspc_high1_changed d_mtspc_high1_changed data_changed stored=1 at=5n
Xmtspc_high1_changed clk_mtspc_high1_changed d_mtspc_high1_changed pre_b q_mtspc_high1_changed q_n_mtspc_high1_changed vdd vss lo_mtspc_dfsbp_1
Xclk_mtspc_low0_steady clk_mtspc_low0_steady clock_low len={len_mtspc_low0_steady}
Xd_mtspc_low0_steady d_mtspc_low0_steady data_steady stored=0
Xmtspc_low0_steady clk_mtspc_low0_steady d_mtspc_low0_steady pre_b q_mtspc_low0_steady q_n_mtspc_low0_steady vdd vss lo_mtspc_dfsbp_1
Xclk_mtspc_low0_changed clk_mtspc_low0_changed clock_low len={len_mtspc_low0_changed}
Xd_mtspc_low0_changed d_mtspc_low0_changed data_changed stored=0 at=6n
Xmtspc_low0_changed clk_mtspc_low0_changed d_mtspc_low0_changed pre_b q_mtspc_low0_changed q_n_mtspc_low0_changed vdd vss lo_mtspc_dfsbp_1
Xclk_mtspc_low1_steady clk_mtspc_low1_steady clock_low len={len_mtspc_low1_steady}
Xd_mtspc_low1_steady d_mtspc_low1_steady data_steady stored=1
Xmtspc_low1_steady clk_mtspc_low1_steady d_mtspc_low1_steady pre_b q_mtspc_low1_steady q_n_mtspc_low1_steady vdd vss lo_mtspc_dfsbp_1
Xclk_mtspc_low1_changed clk_mtspc_low1_changed clock_low len={len_mtspc_low1_changed}
Xd_mtspc_low1_changed d_mtspc_low1_changed data_changed stored=1 at=6n
Xmtspc_low1_changed clk_mtspc_low1_changed d_mtspc_low1_changed pre_b q_mtspc_low1_changed q_n_mtspc_low1_changed vdd vss lo_mtspc_dfsbp_1

* lo_tspc_div2_1
Xclk_div2_high0 clk_div2_high0 clock_high len={len_div2_high0}
Xdiv2_high0 clk_div2_high0 pre_b_late q_div2_high0 q_n_div2_high0 vdd vss lo_tspc_div2_1
Xclk_div2_high1 clk_div2_high1 clock_high len={len_div2_high1}
Xdiv2_high1 clk_div2_high1 pre_b q_div2_high1 q_n_div2_high1 vdd vss lo_tspc_div2_1
Xclk_div2_low0 clk_div2_low0 clock_low len={len_div2_low0}
Xdiv2_low0 clk_div2_low0 pre_b_late q_div2_low0 q_n_div2_low0 vdd vss lo_tspc_div2_1
Xclk_div2_low1 clk_div2_low1 clock_low len={len_div2_low1}
Xdiv2_low1 clk_div2_low1 pre_b q_div2_low1 q_n_div2_low1 vdd vss lo_tspc_div2_1

* Step -1 runs every case at the shortest phase and step 0 at the longest; each case that keeps its state at
* the first and loses it at the second is then bisected on a log scale, one transient for all cases a step.
.control
set num_threads=1
set noinit
set cases = ( tspc_high0_steady tspc_high0_changed tspc_high1_steady tspc_high1_changed tspc_low0_steady tspc_low0_changed tspc_low1_steady tspc_low1_changed )
set cases = ( $cases mtspc_high0_steady mtspc_high0_changed mtspc_high1_steady mtspc_high1_changed mtspc_low0_steady mtspc_low0_changed mtspc_low1_steady mtspc_low1_changed )
set cases = ( $cases div2_high0 div2_high1 div2_low0 div2_low1 )
compose stored values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 1 0 1
compose expected values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 1 0 1 0
let shortest = 2e-9
let longest = 20e-6
let steps = 12
let lengths = 0*stored + shortest
let lower = 0*stored + shortest
let upper = 0*stored + longest
let holds = 0*stored
let active = 0*stored
echo fmin bracket $&shortest $&longest steps $&steps

let step = -1
while step le steps
  let k = 0
  foreach case $cases
    let len = shortest
    if step eq 0
      let len = longest
    end
    let bisected = (step gt 0) * active[k]
    if bisected
      let len = sqrt(lower[k]*upper[k])
    end
    alterparam len_$case = $&len
    let lengths[k] = len
    let k = k + 1
  end
  reset
  * Steps of at most 2 ns: with 20 ns steps a divider that keeps its state for 20 us lost it in the
  * simulation within 100 ns
  let stop = 7e-9 + vecmax(lengths)
  tran 1n $&stop 0 2n
  let vsup = v(vdd)[0]
  let last = time[length(time)-1]
  echo fmin step $&step vdd $&vsup end $&last

  * Q and Q_N from 0.5 ns after the edge at 5 ns to the next rising edge, and 0.4 to 0.6 ns after it
  let k = 0
  foreach case $cases
    let judged = (step le 0) + active[k]
    if judged
      let len = lengths[k]
      let held = (time ge 5.5e-9) * (time le 6e-9 + len)
      let next = (time ge 6.4e-9 + len) * (time le 6.6e-9 + len)
      let q = v(q_$case)
      let qn = v(q_n_$case)
      let q_low = vecmin(q + 10*(1 - held))
      let q_high = vecmax(q - 10*(1 - held))
      let qn_low = vecmin(qn + 10*(1 - held))
      let qn_high = vecmax(qn - 10*(1 - held))
      let next_q_low = vecmin(q + 10*(1 - next))
      let next_q_high = vecmax(q - 10*(1 - next))
      let next_qn_low = vecmin(qn + 10*(1 - next))
      let next_qn_high = vecmax(qn - 10*(1 - next))
      let bit = stored[k]
      let kept = bit*(q_low gt 0.9*vsup)*(qn_high lt 0.1*vsup) + (1 - bit)*(q_high lt 0.1*vsup)*(qn_low gt 0.9*vsup)
      let bit = expected[k]
      let taken = bit*(next_q_low gt 0.9*vsup)*(next_qn_high lt 0.1*vsup)
      let taken = taken + (1 - bit)*(next_q_high lt 0.1*vsup)*(next_qn_low gt 0.9*vsup)
      let keeps = kept*taken
      echo fmin case $&step $case $&len $&q_low $&q_high $&qn_low $&qn_high $&next_q_low $&next_q_high $&next_qn_low $&next_qn_high $&keeps
      if step eq -1
        let holds[k] = keeps
      end
      if step eq 0
        let active[k] = holds[k]*(1 - keeps)
      end
      if step gt 0
        if keeps
          let lower[k] = len
        else
          let upper[k] = len
        end
      end
    end
    let k = k + 1
  end

  if step eq -1
    if vecmin(holds) eq 0
      echo fmin abandoned: a case loses its state at the shortest phase
      let step = steps
    end
  end
  if step eq 0
    if vecmax(active) eq 0
      echo fmin abandoned: no case loses its state in the bracket
      let step = steps
    end
  end
  destroy all
  let step = step + 1
end
.endc
.end
