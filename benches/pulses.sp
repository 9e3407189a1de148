* pulses: a pulse gate and driver into its switch load, fed by the ring

.include ../build/netlist/npath_ring.spice
.include ../build/netlist/npath_drivers.spice
.include ../build/netlist/npath_bank.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

* supplies: the pulse generator, the ring, the drivers and the kit cells apart
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vdrv vdrv 0 {vdd}
vkit vkit 0 {vdd}

* tune pin through the 1 kohm of a DAC
vtune tsrc 0 {vtune}
rtune tsrc tune 1k

* enable from a kit buffer, rising at 0.5 ns, and sleep held low by a kit
* inverter of about the power-down block's strength
ven enin 0 pwl(0 0 0.5n 0 0.52n {vdd})
xbuf en_ring enin vkit 0 sg13g2_buf_2
xsleep sleep vkit vkit 0 sg13g2_inv_4

xring en_ring tune t1 t2 t3 t4 t5 vring 0 npath_ring
xdut t1 t2 t3 t4 t5 sleep 0 q1 q2 q3 q4 q5 ck vdd 0 npath_pulses
xdrv q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 vdrv 0 npath_drivers

* load: the bank's switch gates, input and output at rest through 50 ohm
rin in 0 50
rout out 0 50
xbank in out p1 p2 p3 p4 p5 0 npath_bank

.control
save v(p1) v(p2) v(p3) v(p4) v(p5)
tran 1p 6n

let vdd_v = @vdd[dc]
let half = 0.5 * vdd_v
let low = 0.1 * vdd_v
let high = 0.9 * vdd_v
set half = $&half

* Every measure starts from a preset of -1, which a failed measure leaves
* in place, and is checked before use.

* period over five cycles of p1 after 3 ns, then one rise of each phase in
* order from the first
let start = -1
let stop = -1
meas tran start when v(p1)=$half rise=1 td=3n
meas tran stop when v(p1)=$half rise=6 td=3n
let edge2 = -1
let edge3 = -1
let edge4 = -1
let edge5 = -1
let edge1_next = -1
meas tran edge2 when v(p2)=$half rise=1 td=$&start
meas tran edge3 when v(p3)=$half rise=1 td=$&edge2
meas tran edge4 when v(p4)=$half rise=1 td=$&edge3
meas tran edge5 when v(p5)=$half rise=1 td=$&edge4
meas tran edge1_next when v(p1)=$half rise=1 td=$&edge5
if start < 0 or stop < 0 or edge1_next < 0
  echo "pulses: p1 has no full set of half-swing edges after 3 ns"
  quit 1
end
let period = (stop - start) / 5
let slot = period / 5
let gaps = vector(5)
let gaps[0] = edge2 - start
let gaps[1] = edge3 - edge2
let gaps[2] = edge4 - edge3
let gaps[3] = edge5 - edge4
let gaps[4] = edge1_next - edge5
let spacing_error_ps = 1e12 * vecmax(abs(gaps - slot))
let period_ps = 1e12 * period

* peak and widths of each phase over the same five cycles
let peaks = vector(5)
let widths_low = vector(5)
let widths_half = vector(5)
let k = 1
while k <= 5
  let peak = -1
  let up = -1
  let down = -1
  let up_half = -1
  let down_half = -1
  meas tran peak max v(p$&k) from=$&start to=$&stop
  meas tran up when v(p$&k)=0.25 rise=1 td=$&start
  meas tran down when v(p$&k)=0.25 fall=1 td=$&up
  meas tran up_half when v(p$&k)=$half rise=1 td=$&start
  meas tran down_half when v(p$&k)=$half fall=1 td=$&up_half
  if peak < 0 or up < 0 or down < 0 or up_half < 0 or down_half < 0
    echo "pulses: p$&k has no full pulse after 3 ns"
    quit 1
  end
  let peaks[k - 1] = peak
  let widths_low[k - 1] = down - up
  let widths_half[k - 1] = down_half - up_half
  let k = k + 1
end
let swing_pct = 100 * vecmin(peaks) / vdd_v
let width_low_ps = 1e12 * vecmax(widths_low)
let width_half_ps = 1e12 * vecmax(widths_half)
let peak1_v = peaks[0]
let peak2_v = peaks[1]
let peak3_v = peaks[2]
let peak4_v = peaks[3]
let peak5_v = peaks[4]
print swing_pct peak1_v peak2_v peak3_v peak4_v peak5_v
print width_low_ps width_half_ps period_ps spacing_error_ps

* 10 to 90% edges of the next p1 pulse, which a pulse under 0.9 vdd does
* not have
let edge_from = start + 0.5 * period
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(p1) val=$&low td=$&edge_from rise=1 targ v(p1) val=$&high td=$&edge_from rise=1
meas tran fall_s trig v(p1) val=$&high td=$&edge_from fall=1 targ v(p1) val=$&low td=$&edge_from fall=1
if rise_s > 0 and fall_s > 0
  let rise_ps = 1e12 * rise_s
  let fall_ps = 1e12 * fall_s
  print rise_ps fall_ps
else
  echo "p1 has no 10 to 90% edges"
end
.endc

.end
