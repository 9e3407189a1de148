* tuning: ring frequency at 0.7, 0.95 and 1.2 V tune, input at rest

.include ../spice/npath_filter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtune tsrc 0 {vtune}
rtune tsrc tune 1k
ven enin 0 pwl(0 0 0.5n 0 0.52n {vdd})
xbuf en enin vdrv 0 sg13g2_buf_2
rsrc in 0 50
xload out 0 cap_cmim w=8.1u l=8.1u
xdut in out en tune vdd 0 npath_filter

.control
save v(xdut.xcore.t1) i(vtune)
let half = @vdd[dc] / 2
set half = $&half

* 0.7 V
alterparam vtune = 0.7
reset
tran 1p 6n
meas tran period_low trig v(xdut.xcore.t1) val=$half rise=3 targ v(xdut.xcore.t1) val=$half rise=8
set period_low = $&period_low
meas tran tune_low avg i(vtune) from=3n to=6n
set tune_low = $&tune_low

* 1.2 V
alterparam vtune = 1.2
reset
tran 1p 6n
meas tran period_high trig v(xdut.xcore.t1) val=$half rise=3 targ v(xdut.xcore.t1) val=$half rise=8
set period_high = $&period_high
meas tran tune_high avg i(vtune) from=3n to=6n
set tune_high = $&tune_high

* mid tune
alterparam vtune = 0.95
reset
tran 1p 6n
meas tran period_mid trig v(xdut.xcore.t1) val=$half rise=3 targ v(xdut.xcore.t1) val=$half rise=8
set period_mid = $&period_mid
meas tran tune_mid avg i(vtune) from=3n to=6n
set tune_mid = $&tune_mid

* each run is a plot of its own, so the periods are carried over as variables
let fc_low_ghz = 5 / $period_low / 1e9
let fc_high_ghz = 5 / $period_high / 1e9
let fc_ghz = 5 / $period_mid / 1e9
let span_pct = 100 * (fc_low_ghz - fc_high_ghz) / fc_ghz

* tune-pin current, positive into the pin
let itune_low_ua = -1e6 * $tune_low
let itune_mid_ua = -1e6 * $tune_mid
let itune_high_ua = -1e6 * $tune_high
print fc_low_ghz fc_high_ghz fc_ghz span_pct itune_low_ua itune_mid_ua itune_high_ua
.endc

.end
