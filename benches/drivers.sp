* drivers: a driver into its switch load

.include ../build/netlist/npath_bank.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

* supplies: the drivers, the source gate and the idle inputs apart
vdd vdd 0 {vdd}
vsrc vsrc 0 {vdd}
vhold hold 0 {vdd}

* q1 from a kit inverter, its input high for 60 ps at half swing every
* 286 ps. The pulse gate pulls q down faster than inv_8 does into this load
* (22 against 25 ps at tt), and inv_4 never takes it under 10% of vdd, so
* inv_8 is the nearest kit inverter that is no stronger than the real source.
vpulse a 0 pulse(0 {vdd} 100p 20p 20p 40p 286p)
xsrc q1 a vsrc 0 sg13g2_inv_8

xdut q1 hold hold hold hold p1 p2 p3 p4 p5 vdd 0 npath_drivers

* load: the bank's switch gates, input and output at rest through 50 ohm
rin in 0 50
rout out 0 50
xbank in out p1 p2 p3 p4 p5 0 npath_bank

.control
save v(p1)
tran 1p 1.816n

* the fifth pulse, from its start on the source to the next one
let vdd_v = @vdd[dc]
let window = 100e-12 + 4 * 286e-12
let window_end = window + 286e-12
let low = 0.1 * vdd_v
let high = 0.9 * vdd_v
let half = 0.5 * vdd_v

* A failed measure keeps an old value, so each one starts from a marker.
let peak_v = -1
let rise_s = -1
let fall_s = -1
let width_half_s = -1
let width_low_s = -1
meas tran peak_v max v(p1) from=$&window to=$&window_end
meas tran rise_s trig v(p1) val=$&low td=$&window rise=1 targ v(p1) val=$&high td=$&window rise=1
meas tran fall_s trig v(p1) val=$&high td=$&window fall=1 targ v(p1) val=$&low td=$&window fall=1
meas tran width_half_s trig v(p1) val=$&half td=$&window rise=1 targ v(p1) val=$&half td=$&window fall=1
meas tran width_low_s trig v(p1) val=0.25 td=$&window rise=1 targ v(p1) val=0.25 td=$&window fall=1

if peak_v > 0
  let swing_pct = 100 * peak_v / vdd_v
  print peak_v swing_pct
else
  echo "no peak on p1"
end
if rise_s > 0
  let rise_ps = 1e12 * rise_s
  print rise_ps
else
  echo "p1 never rose from 10 to 90% of vdd"
end
if fall_s > 0
  let fall_ps = 1e12 * fall_s
  print fall_ps
else
  echo "p1 never fell from 90 to 10% of vdd"
end
if width_half_s > 0
  let width_half_ps = 1e12 * width_half_s
  print width_half_ps
else
  echo "p1 never crossed half swing"
end
if width_low_s > 0
  let width_low_ps = 1e12 * width_low_s
  print width_low_ps
else
  echo "p1 never crossed 0.25 V"
end
.endc

.end
