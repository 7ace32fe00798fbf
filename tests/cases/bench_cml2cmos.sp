* stand-in for lo_cml2cmos_1: ideal comparator that remembers the last clear input state
* y_high and y_low: Y for INP above and below INN by more than 50 mV, as shares of vdd
* y_idle_high and y_idle_low: Y at equal inputs after INP was above and after it was below
* i_on and i_op: currents drawn from the kit's rppd loads (load_w by load_l), in A; sense: 1, or -1 for the inverted cell
.subckt lo_cml2cmos_1 INP INN VBN Y VDD VSS

XR1 VDD on VSS rppd w={load_w} l={load_l} b=0 m=1
XR2 VDD op VSS rppd w={load_w} l={load_l} b=0 m=1
Ion on VSS {i_on}
Iop op VSS {i_op}

* memory, a latch that is set while INP is above INN by 50 mV, cleared while below by 50 mV, and held between
Bdiff diff 0 V = {sense * v(INP, INN)}
Bstate 0 state I = {1e-3 * ((v(diff) > 0.05 ? 1 : v(diff) < -0.05 ? 0 : v(state) > 0.5) - v(state))}
Cstate state 0 1p

By Y VSS V = {vdd * (v(diff) > 0.05 ? y_high : v(diff) < -0.05 ? y_low : v(state) > 0.5 ? y_idle_high : y_idle_low)}
.ends
