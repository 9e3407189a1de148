* prescaler: the ring and pulse generator with the ck NAND into the divide-by-16, ring at 0.7 V tune

.include ../build/netlist/npath_ring.spice
.include ../build/netlist/npath_pulses.spice
.include ../build/netlist/npath_prescaler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option reltol=2e-3 vntol=1e-4 abstol=1e-9

vring vring 0 {vdd}
vpulses vpulses 0 {vdd}
vpre vpre 0 {vdd}
vkit vkit 0 {vdd}

vtune tsrc 0 0.7
rtune tsrc tune 1k

* en_ring and ck_en rise at 0.5 ns. The control section turns them off
* for the idle current through the sources in series.
ven enin enoff pwl(0 0 0.5n 0 0.52n {vdd})
venoff enoff 0 0
vcken ckenin ckenoff pwl(0 0 0.5n 0 0.52n {vdd})
vckenoff ckenoff 0 0
xbufen en_ring enin vkit 0 sg13g2_buf_2
xbufck ck_en ckenin vkit 0 sg13g2_buf_2

xring en_ring tune t1 t2 t3 t4 t5 vring 0 npath_ring
xpulses t1 t2 t3 t4 t5 0 ck_en q1 q2 q3 q4 q5 ck vpulses 0 npath_pulses

* Each phase carries the input of its switch driver as a MIM capacitor of
* the same charge. Against the drivers and the bank's switch gates, the
* pulse generator draws within 1.3% of the same current and the ring runs
* within 0.1% of the same frequency, at tt and ff_cold.
xcq1 q1 0 cap_cmim w=4.7u l=4.7u
xcq2 q2 0 cap_cmim w=4.7u l=4.7u
xcq3 q3 0 cap_cmim w=4.7u l=4.7u
xcq4 q4 0 cap_cmim w=4.7u l=4.7u
xcq5 q5 0 cap_cmim w=4.7u l=4.7u

* ck's route in the core from the clock tap to the prescaler, 3.1 fF in the
* core's extraction, and an estimate for ckdiv's 100 um to the loop logic
xwck ck 0 cparasitic c=3.1f
xwdiv ckdiv 0 cparasitic c=20f

xdut ck ckdiv vpre 0 npath_prescaler
xload clk ckdiv vkit 0 sg13g2_buf_2

.control
save v(ck) v(ckdiv) i(vpre)

* Every measure starts from a preset that a failed measure leaves in place,
* and is checked before use. Each run is a plot of its own, so results are
* carried over as variables.

* First run, with the usual step control: the ring period over four cycles,
* then ck held. ck_en falls at 10 ns, the ring stops 2 ns later, and the idle
* current is taken over the last 100 ns of 300 ns of rest.
stop when time > 10n
tran 1n 1u
let vdd_v = @vpre[dc]
let half = vdd_v / 2
set half = $&half
let off = -vdd_v
let ring_from = -1
let ring_to = -1
meas tran ring_from when v(ck)=$half rise=1 td=1.2n
meas tran ring_to when v(ck)=$half rise=5 td=1.2n
if ring_from < 0 or ring_to < 0
  echo "prescaler: the ring did not start"
  quit 1
end
alter vckenoff dc = $&off
delete all
stop when time > 12n
resume
alter venoff dc = $&off
delete all
stop when time > 312n
resume
let iidle = 1
meas tran iidle avg i(vpre) from=212n to=312n
if iidle > 0
  echo "prescaler: no idle current"
  quit 1
end
let idle = -1e6 * iidle
set idle_ua = $&idle

* The count needs over a thousand ring cycles, so the second run takes fixed
* steps of a 20th of the ring period. Each step then needs no retry, and the
* ring runs about 1.5% slower than at reltol=1e-4 (5.57 against 5.66 GHz at
* ff_cold), which the count does not depend on.
let step = (ring_to - ring_from) / 4 / 20
set step = $&step
alter vckenoff dc = 0
alter venoff dc = 0

* delete all also drops the save list, so it is given again
delete all
save v(ck) v(ckdiv) i(vpre)

* The run pauses every 5 ns once the count could be complete, and ends at
* the first pause with 67 ckdiv rises, so that each corner simulates only
* the cycles that it counts. The stop time lies beyond the last pause,
* because a resume after the end would start the run again.
stop when time > 150n
tran $step 1.5u 0 $step
let pause = 150n
let k = 0
let rises = 0
while k < 140
  let rows = length(time)
  let high = v(ckdiv) gt $half
  let rising = high[1,rows-1] and not(high[0,rows-2])
  let rises = nint(mean(rising) * (rows - 1))
  if rises > 66
    break
  end
  delete all
  let pause = pause + 5n
  stop when time > $&pause
  resume
  let k = k + 1
end
if rises < 67
  echo "prescaler: fewer than 67 ckdiv rises"
  quit 1
end
let vdd_v = @vpre[dc]
let half = vdd_v / 2

* 64 ckdiv periods from the second rise
let first = -1
let last = -1
meas tran first when v(ckdiv)=$&half rise=2
meas tran last when v(ckdiv)=$&half rise=66
if first < 0 or last < 0
  echo "prescaler: no 64 ckdiv periods"
  quit 1
end

* ck rises in (first, last], counted on every time point
let rows = length(time)
let high = v(ck) gt half
let rising = high[1,rows-1] and not(high[0,rows-2])
let after = time[1,rows-1] gt first
let within = time[1,rows-1] le last
let counted = nint(mean(rising * after * within) * (rows - 1))
let ratio_error = counted - 16 * 64

* the same count by the 1024th and 1025th ck rise after the first
let inside = -1
let outside = -1
meas tran inside when v(ck)=$&half rise=1024 td=$&first
meas tran outside when v(ck)=$&half rise=1025 td=$&first
if inside < 0 or outside < 0
  echo "prescaler: fewer than 1025 ck rises after the first ckdiv rise"
  quit 1
end
let bracket = inside le last and outside gt last
if ratio_error = 0 and not(bracket)
  echo "prescaler: the two counts of ck rises disagree"
  quit 1
end

let ring_ghz = counted / (last - first) / 1e9
let ckdiv_mhz = 64 / (last - first) / 1e6

* prescaler supply while dividing
let idiv = 1
meas tran idiv avg i(vpre) from=$&first to=$&last
if idiv > 0
  echo "prescaler: no supply current"
  quit 1
end
let power_uw = -1e6 * vdd_v * idiv
let idle_ua = $idle_ua

* ckdiv swing, 10 to 90% edges and duty cycle over one period
let low_level = 0.1 * vdd_v
let high_level = 0.9 * vdd_v
let bottom = vdd_v
let top = -1
let rise_s = -1
let fall_s = -1
let drop = -1
let next = -1
meas tran bottom min v(ckdiv) from=$&first to=$&last
meas tran top max v(ckdiv) from=$&first to=$&last
meas tran drop when v(ckdiv)=$&half fall=1 td=$&first
meas tran next when v(ckdiv)=$&half rise=1 td=$&drop
meas tran fall_s trig v(ckdiv) val=$&high_level td=$&first fall=1 targ v(ckdiv) val=$&low_level td=$&first fall=1
meas tran rise_s trig v(ckdiv) val=$&low_level td=$&drop rise=1 targ v(ckdiv) val=$&high_level td=$&drop rise=1
if bottom > low_level or top < high_level or rise_s < 0 or fall_s < 0 or drop < 0 or next < 0
  echo "prescaler: ckdiv has no full-swing period"
  quit 1
end
let ckdiv_min_mv = 1e3 * bottom
let ckdiv_max_mv = 1e3 * top
let ckdiv_rise_ps = 1e12 * rise_s
let ckdiv_fall_ps = 1e12 * fall_s
let ckdiv_duty_pct = 100 * (drop - first) / (next - first)

print ratio_error ring_ghz ckdiv_mhz power_uw idle_ua
print ckdiv_min_mv ckdiv_max_mv ckdiv_rise_ps ckdiv_fall_ps ckdiv_duty_pct
.endc

.end
