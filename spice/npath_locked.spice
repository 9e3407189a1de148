* npath_locked: the filter with its frequency-locked loop, top level

* The loop logic sets the DAC from the reference and the prescaled ring,
* ckdiv, which the core gives.
.subckt npath_locked in out en ref rst_n lock_en target0 target1 target2 target3
+ target4 target5 target6 target7 locked slow fast vdd vss
xtuned in out en ck_en ckdiv code0 code1 code2 code3 code4 code5 vdd vss npath_tuned
xfll ref rst_n en lock_en target0 target1 target2 target3 target4 target5 target6 target7
+ ckdiv code0 code1 code2 code3 code4 code5 ck_en locked slow fast vdd vss npath_fll
.ends
