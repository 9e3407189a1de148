* npath_locked: the filter with its frequency-locked loop, top level

* The DAC drives the ring's tune well, and the loop logic sets the DAC from
* the reference. The prescaler is inside the drawn core, which gives ckdiv.
.subckt npath_locked in out en ref rst_n lock_en target0 target1 target2 target3
+ target4 target5 target6 target7 locked slow fast vdd vss
xcore in out en tune ck_en ckdiv vdd vdd vdd vdd vdd vss npath_core
xdac code0 code1 code2 code3 code4 code5 en tune vdd vss npath_tunedac
xfll ref rst_n en lock_en target0 target1 target2 target3 target4 target5 target6 target7
+ ckdiv code0 code1 code2 code3 code4 code5 ck_en locked slow fast vdd vss npath_fll
.ends
