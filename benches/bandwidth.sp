* bandwidth: gain and phase of nine tones across fc +- 0.6 GHz, for the -3 dB band and the group delay

.include ../spice/npath_filter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param polarity=1 fc=3.5e9 tone=0
.param o1=0 o2=0 o3=0 o4=0 o5=0 o6=0 o7=0 o8=0 o9=0
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtune tsrc 0 {vtune}
rtune tsrc tune 1k
ven enin 0 pwl(0 0 1n 0 1.02n {vdd})
xbuf en enin vdrv 0 sg13g2_buf_2

vs1 s1 0 sin(0 {polarity*tone} {fc+o1})
vs2 s2 s1 sin(0 {polarity*tone} {fc+o2})
vs3 s3 s2 sin(0 {polarity*tone} {fc+o3})
vs4 s4 s3 sin(0 {polarity*tone} {fc+o4})
vs5 s5 s4 sin(0 {polarity*tone} {fc+o5})
vs6 s6 s5 sin(0 {polarity*tone} {fc+o6})
vs7 s7 s6 sin(0 {polarity*tone} {fc+o7})
vs8 s8 s7 sin(0 {polarity*tone} {fc+o8})
vs9 s9 s8 sin(0 {polarity*tone} {fc+o9})
rsrc s9 in 50

xload out 0 cap_cmim w=8.1u l=8.1u
xdut in out en tune vdd 0 npath_filter

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(xdut.xcore.t1)

* ring frequency, input at rest
tran 1p 5n
let half = @vdd[dc] / 2
meas tran ring_period trig v(xdut.xcore.t1) val=$&half rise=3 targ v(xdut.xcore.t1) val=$&half rise=8
let fc_hz = floor(5 / ring_period / 1e6) * 1e6
let fc_ghz = fc_hz / 1e9
print fc_ghz

* Nine tones of 11 mV peak, 100 mV together. The offsets alternate in sign
* and grow by 80 MHz, so that no tone sits on another's mirror image about fc.
compose offsets values 0 (-0.08e9) 0.16e9 (-0.24e9) 0.32e9 (-0.40e9) 0.48e9 (-0.56e9) 0.62e9
let tone_v = 11.1e-3
echo "fc_hz $&fc_hz" > tones.txt
echo "amplitude_v $&tone_v" >> tones.txt
echo "t_fit_s 7e-9" >> tones.txt
echo offsets_hz $&offsets >> tones.txt
alterparam fc = $&fc_hz
alterparam tone = $&tone_v
let offset = offsets[0]
alterparam o1 = $&offset
let offset = offsets[1]
alterparam o2 = $&offset
let offset = offsets[2]
alterparam o3 = $&offset
let offset = offsets[3]
alterparam o4 = $&offset
let offset = offsets[4]
alterparam o5 = $&offset
let offset = offsets[5]
alterparam o6 = $&offset
let offset = offsets[6]
alterparam o7 = $&offset
let offset = offsets[7]
alterparam o8 = $&offset
let offset = offsets[8]
alterparam o9 = $&offset

* sign pair
reset
tran 1p 27n
wrdata pos.dat v(out)
alterparam polarity = -1
reset
tran 1p 27n
wrdata neg.dat v(out)
.endc

.end
