* lo_cml2cmos_1 static levels, tail current, idle state and hysteresis
.param cm={vdd-0.2} tr=100p

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* VBN stands in for the bias cell: 50 uA from ground into a diode-connected unit, so it never flows in VDD
IREF 0 vbn 50u
XMB vbn vbn 0 0 sg13_lv_nmos w=5.1u l=0.2u ng=4

* vd is INP - INN; the DC value sets the operating points, the PWL drives the transient
Vcm cm 0 {cm}
Vd d 0 dc 0.2 pwl(0 0.2 3n 0.2 {3n+tr} 0 8n 0 {8n+tr} -0.2 11n -0.2 {11n+tr} 0 16n 0)
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5

Xdut inp inn vbn y vdd vss lo_cml2cmos_1
Cy y 0 10f

* load replicas, each held at its load's voltage; tests/test_cml_benches.py holds them to the cell's XR1 and XR2
XRn vdd rn 0 rppd w=0.5u l=3.62u b=0 m=1
Vn rn rn_e 0
En vdd rn_e vdd xdut.on 1
XRp vdd rp 0 rppd w=0.5u l=3.62u b=0 m=1
Vp rp rp_e 0
Ep vdd rp_e vdd xdut.op 1

.control
set num_threads=1

* vectors live in their own plot, so the static levels are kept as variables
op
let value = v(y)
set y_high = "$&value"
let value = 1e6*(i(vn) + i(vp))
set tail_ua = "$&value"
let value = v(vdd)/2
set half = "$&value"
alter vd dc = -0.2
op
let value = v(y)
set y_low = "$&value"

* inputs brought to equal from INP above (at 3 ns) and from INP below (at 11 ns)
alter vd dc = 0.2
tran 10p 16n 0 20p
meas tran above_max max v(y) from=7n to=8n
meas tran above_min min v(y) from=7n to=8n
meas tran below_max max v(y) from=15n to=16n
meas tran below_min min v(y) from=15n to=16n

let rail = 2*$half
let polarity = ($y_high gt 0.9*rail) and ($y_low lt 0.1*rail)
let swing_frac = ($y_high - $y_low)/rail
let tail_ua = $tail_ua
let idle_above = (above_max lt 0.1*rail) or (above_min gt 0.9*rail)
let idle_below = (below_max lt 0.1*rail) or (below_min gt 0.9*rail)
let idle_ok = idle_above and idle_below
print polarity swing_frac tail_ua idle_ok

* transfer swept up and down, each sweep continuing from its last point; a cell of the wrong sense has none
if polarity
  dc vd -0.2 0.2 0.5m
  meas dc vd_up find v(d) when v(y)=$half rise=1
  let value = vd_up
  set vd_up = "$&value"
  dc vd 0.2 -0.2 -0.5m
  meas dc vd_down find v(d) when v(y)=$half fall=1
  let hyst_mv = 1000*($vd_up - vd_down)
  print hyst_mv
end
.endc
.end
