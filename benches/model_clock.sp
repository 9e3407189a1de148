* model clock: ring frequency against tune, and the switch gates, on the clock path's blocks

.option method=gear reltol=1e-4
.param tune_v=0.95

vdd vdd 0 {vdd}
vtune tsrc 0 {tune_v}
rtune tsrc tune 1k
ven en_ring 0 pwl(0 0 0.3n 0 0.32n {vdd})
vsleep sleep 0 0

* ring, pulse generator and drivers, with the bank's gates and input at rest
* as the drivers' load
xring en_ring tune t1 t2 t3 t4 t5 vdd 0 npath_ring
xpulses t1 t2 t3 t4 t5 sleep 0 q1 q2 q3 q4 q5 ck vdd 0 npath_pulses
xdrv q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 vdd 0 npath_drivers
rsrc in 0 50
xbank in out p1 p2 p3 p4 p5 0 npath_bank
xload out 0 cap_cmim w=8.1u l=8.1u

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(t1) v(p1) v(p2) v(p3) v(p4) v(p5)

* tune law
alterparam tune_v = 0.7
reset
tran 1p 4n
wrdata clock_low.dat v(t1)
alterparam tune_v = 1.2
reset
tran 1p 4n
wrdata clock_high.dat v(t1)

* mid tune, with the gates
alterparam tune_v = 0.95
reset
tran 1p 4n
wrdata clock_mid.dat v(t1) v(p1) v(p2) v(p3) v(p4) v(p5)
.endc

.end
