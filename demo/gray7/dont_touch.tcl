# after the power grid, since global_connect skips a dont-touch instance (ODB-0383)
set_dont_touch [get_nets {INP INN VBN clk}]
foreach inst [get_cells *] {
	set_dont_touch $inst
}
