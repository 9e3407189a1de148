RC step response for the wrdata reader; writes rc_step.dat, which is committed beside it (ngspice -b rc_step.sp in tests/cases)
v1 in 0 pulse(0 1 0.1n 10p 10p 1 2)
r1 in out 1k
c1 out 0 1p
.tran 10p 3n
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc_step.dat v(out) i(v1)
.endc
.end
