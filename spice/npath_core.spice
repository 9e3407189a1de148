* npath_core: the drawn core, six leaves and the nets between them

* A supply pin for each block lets the power bench measure them apart.
.subckt npath_core in out en tune ck_en ckdiv vdd_pd vdd_ring vdd_pulses vdd_drivers vdd_prescaler vss
xpd en en_ring sleep vdd_pd vss npath_powerdown
xring en_ring tune t1 t2 t3 t4 t5 vdd_ring vss npath_ring
xpulses t1 t2 t3 t4 t5 sleep ck_en q1 q2 q3 q4 q5 ck vdd_pulses vss npath_pulses
xdrv q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 vdd_drivers vss npath_drivers
xbank in out p1 p2 p3 p4 p5 vss npath_bank
xprescaler ck ckdiv vdd_prescaler vss npath_prescaler
.ends
