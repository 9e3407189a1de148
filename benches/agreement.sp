* agreement: centre gain of the whole filter, one tone at the ring's own frequency

.include ../spice/npath_filter.spice

.param tone=0
.param polarity=1
.param delay=0
.param fc=3.5e9
.param load_side=8.1u
.option method=gear reltol=1e-4

* Every run steps by at most 4 ps, as in the filter bench, at half the CPU
* time of 1 ps.

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtune tsrc 0 {vtune}
rtune tsrc tune 1k

* enable from a kit buffer, early, so that the record settles soon
ven enin 0 pwl(0 0 0.2n 0 0.22n {vdd})
xbuf en enin vdrv 0 sg13g2_buf_2

* One tone from a 50 ohm source, a third of 100 mV as the filter bench's
* centre tone. The cosine is a sine delayed by three quarters of a period,
* because a tone already at full level at t = 0 broke the operating point at
* ss_cold.
vsc s1 0 sin(0 {polarity*tone} {fc} {delay})
rsrc s1 in 50
vtone tone_level 0 {tone}

xload out 0 cap_cmim w={load_side} l={load_side}
xdut in out en tune vdd 0 npath_filter

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(xdut.xcore.t1)

* With no tone, the ring's frequency with the input at rest. A run of its
* own each, because after a reset the operating point at ss_cold failed.
let tone_v = @vtone[dc]
if tone_v = 0
  tran 4p 4.5n
  let half = @vdd[dc] / 2
  meas tran ring_period trig v(xdut.xcore.t1) val=$&half rise=3 targ v(xdut.xcore.t1) val=$&half rise=7
  let fc_hz = floor(4 / ring_period / 1e6) * 1e6
  echo "fc_hz $&fc_hz" > ring.txt
else
  tran 4p 8.5n
  wrdata run.dat v(out)
end
.endc

.end
