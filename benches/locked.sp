* locked: the locked filter from reset with lock_en low, the code held at 32, then enable with the DAC's start and tones at fc and fc +- 1.5 GHz

.include ../spice/npath_locked.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tone=0 polarity=1 fc=3.5e9 offset=1.5e9
.option method=gear reltol=1e-4

* Every run steps by at most 4 ps, as in the filter bench.

* The loop logic: its synthesised netlist of kit cells, run by Icarus through
* d_cosim, because at transistor level its 500 cells cost about forty times
* the core's time a time point.
.include ../benches/npath_fll_cosim.spice
.model fll_cells d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/npath_fll_cosim.vvp"]

* supplies: the kit buffers of the bench have their own, so that power_mw is
* the locked filter's
vdd vdd 0 {vdd}
vkit vkit 0 {vdd}

* reference at 38.4 MHz, reset released at 0.3 ns and enable at 1 ns, from
* kit buffers; lock_en low and target 91 (0101 1011) at the rails
vref refin 0 pulse(0 {vdd} 2n 50p 50p 12.97n 26.04n)
xbref ref refin vkit 0 sg13g2_buf_2
vrst rstin 0 pwl(0 0 0.3n 0 0.32n {vdd})
xbrst rst_n rstin vkit 0 sg13g2_buf_2
ven enin 0 pwl(0 0 1n 0 1.02n {vdd})
xben en enin vkit 0 sg13g2_buf_2

* three tones from a 50 ohm source, 100 mV peak open-circuit together
vsc s1 0 sin(0 {polarity*tone} {fc})
vsl s2 s1 sin(0 {polarity*tone} {fc-offset})
vsh s3 s2 sin(0 {polarity*tone} {fc+offset})
rsrc s3 in 50

* next stage input
xload out 0 cap_cmim w=8.1u l=8.1u

xdut in out en ref rst_n 0 vkit vkit 0 vkit vkit 0 vkit 0 locked slow fast vdd 0 npath_locked

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(en) v(xdut.tune) v(xdut.xcore.t1) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) i(vdd)

* ring frequency with the DAC settled, input at rest
tran 4p 7n
let half = @vdd[dc] / 2
let ring_period = -1
meas tran ring_period trig v(xdut.xcore.t1) val=$&half td=4n rise=1 targ v(xdut.xcore.t1) val=$&half td=4n rise=6
if ring_period <= 0
  echo "locked: no ring period after 4 ns"
  quit 1
end
let fc_hz = floor(5 / ring_period / 1e6) * 1e6
let fc_ghz = fc_hz / 1e9
print fc_ghz

* tones for the sign pair, each a third of 100 mV
let tone_v = 33.3e-3
let offset_hz = 1.5e9
let f_lo_hz = fc_hz - offset_hz
let f_hi_hz = fc_hz + offset_hz
let vdd_v = @vdd[dc]
echo "fc_hz $&fc_hz" > tones.txt
echo "f_lo_hz $&f_lo_hz" >> tones.txt
echo "f_hi_hz $&f_hi_hz" >> tones.txt
echo "amplitude_v $&tone_v" >> tones.txt
echo "t_enable_s 1e-9" >> tones.txt
echo "t_fit_s 8e-9" >> tones.txt
echo "vdd $&vdd_v" >> tones.txt
alterparam fc = $&fc_hz
alterparam offset = $&offset_hz
alterparam tone = $&tone_v

* sign pair; the tune level is read in the first
reset
tran 4p 14n
let tune_v = -1
meas tran tune_v avg v(xdut.tune) from=8n to=14n
if tune_v <= 0
  echo "locked: no tune level"
  quit 1
end
print tune_v
wrdata pos.dat v(out) v(en) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) i(vdd)
alterparam polarity = -1
reset
tran 4p 14n
wrdata neg.dat v(out) v(en) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) i(vdd)
.endc

.end
