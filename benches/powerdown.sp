* powerdown: enable to sleep and en_ring, and the block's current in power-down

.include ../build/netlist/npath_ring.spice
.include ../build/netlist/npath_pulses.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

* supplies: the block under test, its loads and the enable buffer apart
vdd vdd 0 {vdd}
vcore vcore 0 {vdd}
vdrv vdrv 0 {vdd}

* tune pin through the 1 kohm of a DAC
vtune tsrc 0 {vtune}
rtune tsrc tune 1k

* enable from a kit buffer, high from 1 ns to 3 ns
ven enin 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)
xbuf en enin vdrv 0 sg13g2_buf_2

xdut en en_ring sleep vdd 0 npath_powerdown

* loads: the ring's NAND and the pulse generator's sleep gates
xring en_ring tune t1 t2 t3 t4 t5 vcore 0 npath_ring
xpulses t1 t2 t3 t4 t5 sleep 0 q1 q2 q3 q4 q5 ck vcore 0 npath_pulses

.control
save v(en) v(sleep) v(en_ring) i(vdd)
tran 1p 12n
let half = @vdd[dc] / 2

* A failed measure keeps an old value, so each one starts from a marker.
let sleep_fall_s = -1
let en_ring_rise_s = -1
let idd_avg = 1
meas tran sleep_fall_s trig v(en) val=$&half rise=1 targ v(sleep) val=$&half fall=1
meas tran en_ring_rise_s trig v(en) val=$&half rise=1 targ v(en_ring) val=$&half rise=1
meas tran idd_avg avg i(vdd) from=8n to=12n

if sleep_fall_s > 0
  let sleep_fall_ps = 1e12 * sleep_fall_s
  print sleep_fall_ps
else
  echo "sleep never fell after en rose"
end
if en_ring_rise_s > 0
  let en_ring_rise_ps = 1e12 * en_ring_rise_s
  print en_ring_rise_ps
else
  echo "en_ring never rose after en rose"
end
if idd_avg < 1
  let idd_ua = -1e6 * idd_avg
  print idd_ua
else
  echo "no supply current average"
end
.endc

.end
