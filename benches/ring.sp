* ring: the ring alone into the pulse generator's taps, at 0.7, 0.95 and 1.2 V tune

.include ../build/netlist/npath_pulses.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vpulses vpulses 0 {vdd}
vdrv vdrv 0 {vdd}
vtune tsrc 0 {vtune}
rtune tsrc tune 1k
ven enin 0 pwl(0 0 0.5n 0 0.52n {vdd})
xbuf en_ring enin vdrv 0 sg13g2_buf_2
xdut en_ring tune t1 t2 t3 t4 t5 vdd 0 npath_ring

* The pulse generator is the real load, awake (sleep low) on its own supply
xload t1 t2 t3 t4 t5 0 0 q1 q2 q3 q4 q5 ck vpulses 0 npath_pulses

.control
save v(t1) v(t2) v(t3) v(t4) v(t5) i(vtune)
let half = @vdd[dc] / 2
set half = $&half

* Each run is a plot of its own, so results are carried over as variables.
* Every crossing time is preset to -1, which a failed measure leaves in
* place, and the check below stops the run on it. The period is taken over
* five periods after 2 ns, and the tune current over the same whole periods.

* 0.7 V
alterparam vtune = 0.7
reset
tran 1p 6n
let start = -1
let stop = -1
meas tran start when v(t1)=$half rise=1 td=2n
meas tran stop when v(t1)=$half rise=6 td=2n
let itune = 0
meas tran itune avg i(vtune) from=$&start to=$&stop
set itune_low = $&itune
set found_low = $&stop
let period = stop - start
set period_low = $&period

* 1.2 V
alterparam vtune = 1.2
reset
tran 1p 6n
let start = -1
let stop = -1
meas tran start when v(t1)=$half rise=1 td=2n
meas tran stop when v(t1)=$half rise=6 td=2n
let itune = 0
meas tran itune avg i(vtune) from=$&start to=$&stop
set itune_high = $&itune
set found_high = $&stop
let period = stop - start
set period_high = $&period

* mid tune, with the rising edges in phase order t1 t3 t5 t2 t4
alterparam vtune = 0.95
reset
tran 1p 6n
let start = -1
let stop = -1
let edge3 = -1
let edge5 = -1
let edge2 = -1
let edge4 = -1
let edge1_next = -1
meas tran start when v(t1)=$half rise=1 td=2n
meas tran stop when v(t1)=$half rise=6 td=2n
let itune = 0
meas tran itune avg i(vtune) from=$&start to=$&stop
meas tran edge3 when v(t3)=$half rise=1 td=$&start
meas tran edge5 when v(t5)=$half rise=1 td=$&edge3
meas tran edge2 when v(t2)=$half rise=1 td=$&edge5
meas tran edge4 when v(t4)=$half rise=1 td=$&edge2
meas tran edge1_next when v(t1)=$half rise=1 td=$&edge4

if $found_low < 0 or $found_high < 0 or start < 0 or stop < 0 or edge3 < 0 or edge5 < 0 or edge2 < 0 or edge4 < 0 or edge1_next < 0
  echo "ring: a period or an edge was not found"
  quit 1
end

let slot = (edge1_next - start) / 5
let gaps = vector(5)
let gaps[0] = edge3 - start
let gaps[1] = edge5 - edge3
let gaps[2] = edge2 - edge5
let gaps[3] = edge4 - edge2
let gaps[4] = edge1_next - edge4
let spacing_error_ps = 1e12 * vecmax(abs(gaps - slot))

let fc_low_ghz = 5 / $period_low / 1e9
let fc_high_ghz = 5 / $period_high / 1e9
let fc_ghz = 5 / (stop - start) / 1e9
let span_pct = 100 * (fc_low_ghz - fc_high_ghz) / fc_ghz
let itune_low_ua = -1e6 * $itune_low
let itune_mid_ua = -1e6 * itune
let itune_high_ua = -1e6 * $itune_high
print fc_ghz fc_low_ghz fc_high_ghz span_pct
print itune_low_ua itune_mid_ua itune_high_ua spacing_error_ps
.endc

.end
