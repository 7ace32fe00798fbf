current_design gray7

# the CML clock pair at 5 GHz, INN the inverse of INP; the ripple stages clock one another, so the converter's
# inputs are the only clocks
create_clock -name clk_p -period 0.2 -waveform {0 0.1} [get_ports INP]
create_clock -name clk_n -period 0.2 -waveform {0.1 0.2} [get_ports INN]

set_false_path -from [get_ports {PRE_B VBN}]
set_false_path -to [all_outputs]
