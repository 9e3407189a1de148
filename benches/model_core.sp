* model core: the extracted core's ring at the three tune points, to check the model's tuning law

.option method=gear reltol=1e-4
.param tune_v=0.95

* Each run stops a few periods after the ring settles. The model bench sets
* the lengths from the block runs' periods, so the whole check costs about
* one block run.
.param stop_low=4n
.param stop_mid=4n
.param stop_high=4n
.csparam stop_low={stop_low}
.csparam stop_mid={stop_mid}
.csparam stop_high={stop_high}

vdd vdd 0 {vdd}
vtune tsrc 0 {tune_v}
rtune tsrc tune 1k
ven en 0 pwl(0 0 0.3n 0 0.32n {vdd})
rsrc in 0 50
xload out 0 cap_cmim w=8.1u l=8.1u

* the core as the filter holds it, clock tap quiet and its output open
xcore in out en tune 0 ckdiv vdd vdd vdd vdd vdd 0 npath_core

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcore.t1)

* the lengths as variables, since each reset starts a new plot
set stop_low = $&stop_low
set stop_mid = $&stop_mid
set stop_high = $&stop_high

alterparam tune_v = 0.7
reset
tran 1p $stop_low
wrdata core_low.dat v(xcore.t1)

alterparam tune_v = 0.95
reset
tran 1p $stop_mid
wrdata core_mid.dat v(xcore.t1)

alterparam tune_v = 1.2
reset
tran 1p $stop_high
wrdata core_high.dat v(xcore.t1)
.endc

.end
