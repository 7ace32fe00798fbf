* lo_cml2cmos_1 from complementary CML sines, 1 to 10 GHz, 10 fF on Y
.param cm={vdd-0.2} freq=1g

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* VBN stands in for the bias cell: 50 uA from ground into a diode-connected unit, so it never flows in VDD
IREF 0 vbn 50u
XMB vbn vbn 0 0 sg13_lv_nmos w=5.1u l=0.2u ng=4

Vinp inp 0 sin({cm} 0.1 {freq})
Vinn inn 0 sin({cm} -0.1 {freq})

Xdut inp inn vbn y vdd vss lo_cml2cmos_1
Cy y 0 10f

* 19 grid points of 0.5 GHz, each 4 cycles to settle and 8 judged; cml_rates.py judges the waves
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0
while point < 19
  let hz = 1e9 + 0.5e9*point
  alterparam freq = $&hz
  reset
  let tstop = 12/hz
  let tmax = 1/hz/200
  tran $&tmax $&tstop 0 $&tmax
  wrdata rate_{$&point}.txt v(y) v(inp) v(inn) v(vdd)
  let point = point + 1
end
.endc
.end
