* filter: centre gain, rejection at fc +- 1.5 GHz, settling and power of the whole filter

.include ../spice/npath_filter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tone=0 polarity=1 fc=3.5e9 offset=1.5e9
.option method=gear reltol=1e-4

* Every run steps by at most 4 ps. Against 1 ps this moved fc by 0.3%, the
* centre gain by 0.05 dB and the rejection by 0.06 dB at tt, at half the CPU
* time (schematic, signoff sim at tt).

* supplies: the enable buffer has its own, so that power_mw is the filter's
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* tune pin through the 1 kohm of a DAC
vtune tsrc 0 {vtune}
rtune tsrc tune 1k

* enable from a kit buffer, rising at 1 ns
ven enin 0 pwl(0 0 1n 0 1.02n {vdd})
xbuf en enin vdrv 0 sg13g2_buf_2

* three tones from a 50 ohm source, 100 mV peak open-circuit together
vsc s1 0 sin(0 {polarity*tone} {fc})
vsl s2 s1 sin(0 {polarity*tone} {fc-offset})
vsh s3 s2 sin(0 {polarity*tone} {fc+offset})
rsrc s3 in 50

* next stage input
xload out 0 cap_cmim w=8.1u l=8.1u

xdut in out en tune vdd 0 npath_filter

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(en) v(xdut.xcore.t1) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) i(vdd) i(vtune)

* ring frequency, input at rest
tran 4p 5n
let half = @vdd[dc] / 2
meas tran ring_period trig v(xdut.xcore.t1) val=$&half rise=3 targ v(xdut.xcore.t1) val=$&half rise=8
let fc_hz = floor(5 / ring_period / 1e6) * 1e6
let fc_ghz = fc_hz / 1e9
print fc_ghz

* tones for the sign pair, each a third of 100 mV
let tone_v = 33.3e-3
let offset_hz = 1.5e9
let f_lo_hz = fc_hz - offset_hz
let f_hi_hz = fc_hz + offset_hz
let vdd_v = @vdd[dc]
let vtune_v = @vtune[dc]
echo "fc_hz $&fc_hz" > tones.txt
echo "f_lo_hz $&f_lo_hz" >> tones.txt
echo "f_hi_hz $&f_hi_hz" >> tones.txt
echo "amplitude_v $&tone_v" >> tones.txt
echo "t_enable_s 1e-9" >> tones.txt
echo "t_fit_s 8e-9" >> tones.txt
echo "vdd $&vdd_v" >> tones.txt
echo "vtune $&vtune_v" >> tones.txt
alterparam fc = $&fc_hz
alterparam offset = $&offset_hz
alterparam tone = $&tone_v

* sign pair
reset
tran 4p 14n
wrdata pos.dat v(out) v(en) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) i(vdd) i(vtune)
alterparam polarity = -1
reset
tran 4p 14n
wrdata neg.dat v(out) v(en) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) i(vdd) i(vtune)
.endc

.end
