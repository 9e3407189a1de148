* sweep: gain and phase of the whole filter from 1 to 10 GHz, 21 tones in three sign pairs

.include ../spice/npath_filter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param polarity=1 tone=0
.param f1=1e9 f2=1e9 f3=1e9 f4=1e9 f5=1e9 f6=1e9 f7=1e9
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtune tsrc 0 {vtune}
rtune tsrc tune 1k
ven enin 0 pwl(0 0 1n 0 1.02n {vdd})
xbuf en enin vdrv 0 sg13g2_buf_2

vs1 s1 0 sin(0 {polarity*tone} {f1})
vs2 s2 s1 sin(0 {polarity*tone} {f2})
vs3 s3 s2 sin(0 {polarity*tone} {f3})
vs4 s4 s3 sin(0 {polarity*tone} {f4})
vs5 s5 s4 sin(0 {polarity*tone} {f5})
vs6 s6 s5 sin(0 {polarity*tone} {f6})
vs7 s7 s6 sin(0 {polarity*tone} {f7})
rsrc s7 in 50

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

* Tone plan, in fractions of fc so that it follows the ring at every corner.
* Every tone and its mixing products fall at a distance r or fc - r from a
* clock harmonic. Within a pair these distances are at least 0.064 fc apart
* and from zero, which is 1.3 bins of the 21-period fit window, so no tone
* sits on another's mirror image or product. The tones at fc and 2fc share
* their column with that clock harmonic, which the sign pair cancels.
compose fractions1 values 1.000 0.356 0.546 0.712 0.799 0.871 0.936
compose fractions2 values 2.000 0.285 0.462 1.068 1.620 2.216 2.848
compose fractions3 values 1.128 1.259 1.396 1.805 1.936 2.328 2.533

* Seven tones of 14.2 mV peak, 99.4 mV together
let tone_v = 14.2e-3
* The stop time is rounded up to a whole step: a stop between two steps
* failed with "timestep too small" on the last point of every run.
let t_stop = ceil((8e-9 + 21 / fc_hz) * 1e12) * 1e-12
echo "fc_hz $&fc_hz" > tones.txt
echo "amplitude_v $&tone_v" >> tones.txt
echo "t_fit_s 8e-9" >> tones.txt
echo "t_stop_s $&t_stop" >> tones.txt
echo "pairs 3" >> tones.txt
alterparam tone = $&tone_v

* sign pairs. Each tran leaves a new plot current, so the plan's vectors are
* read back from their own plot and the stop time is kept as a string.
set plan_plot = $curplot
set t_stop = "$&t_stop"
foreach pair 1 2 3
  setplot $plan_plot
  let freqs = fc_hz * fractions{$pair}
  echo tones{$pair}_hz $&freqs >> tones.txt
  let index = 0
  foreach source 1 2 3 4 5 6 7
    let f = freqs[index]
    alterparam f{$source} = $&f
    let index = index + 1
  end
  alterparam polarity = 1
  reset
  tran 1p $t_stop
  wrdata pos{$pair}.dat v(out)
  alterparam polarity = -1
  reset
  tran 1p $t_stop
  wrdata neg{$pair}.dat v(out)
end
.endc

.end
