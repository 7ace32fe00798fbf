* stand-in for lo_tspc_dfsbp_1: Q and Q_N excursions of set height while CLK is high, chosen by the load on Q
* excursion_q_light, excursion_q_full, excursion_qn_light and excursion_qn_full are shares of vdd (Q up, Q_N down);
* excursion_after_preset 1 puts them after PRE_B falls, 0 before
.subckt lo_tspc_dfsbp_1 CLK D PRE_B Q Q_N VDD VSS
.param probe=1e-4

* input levels; Q follows D directly, which is all the deck's check of a driven output needs
Bd d_high 0 V = {min(max((v(D, VSS) - vdd / 2) / (0.2 * vdd) + 0.5, 0), 1)}
Bclk clk_high 0 V = {min(max((v(CLK, VSS) - vdd / 2) / (0.2 * vdd) + 0.5, 0), 1)}
Bpre pre_high 0 V = {min(max((v(PRE_B, VSS) - vdd / 2) / (0.2 * vdd) + 0.5, 0), 1)}

* Q carries a filtered copy of CLK, probe x vdd high, so that the load on Q draws current at every edge
Bclk_norm clk_norm 0 V = {v(CLK, VSS) / vdd}
Rclk clk_norm clk_slow 100
Cclk clk_slow 0 1p

* load on Q in fF (the charge into Q over the voltage of Q, peak held), read as the full instance from 8 fF
Bcharge 0 charge I = {i(Vsense)}
Ccharge charge 0 1f
Rcharge charge 0 1e12
Bratio ratio 0 V = {v(charge) / max(v(q_drive, VSS), 0.5 * probe * vdd)}
Bpeak 0 peak I = {max(v(ratio) - v(peak), 0)}
Cpeak peak 0 1p
Rpeak peak 0 1e12
Bfull full 0 V = {min(max((v(peak) - 4) / 4, 0), 1)}

* excursion window
Bwindow window 0 V = {v(clk_high) * (excursion_after_preset * (1 - v(pre_high)) + (1 - excursion_after_preset) * v(pre_high))}

* heights of this instance
Bheight_q height_q 0 V = {excursion_q_light + (excursion_q_full - excursion_q_light) * v(full)}
Bheight_qn height_qn 0 V = {excursion_qn_light + (excursion_qn_full - excursion_qn_light) * v(full)}

* outputs
Bq q_drive VSS V = {vdd * (v(d_high) + probe * v(clk_slow) + v(height_q) * v(window))}
Vsense q_drive Q 0
Bq_n Q_N VSS V = {vdd * (1 - v(d_high) - v(height_qn) * v(window))}
.ends
