* npath_filter: five-path band-pass filter, top level

.subckt npath_filter in out en tune vdd vss
xcore in out en tune vdd vdd vdd vdd vss npath_core
.ends

* The core has a supply pin for each block, so that the power bench can
* measure them apart. The filter ties them together.
.subckt npath_core in out en tune vdd_pd vdd_ring vdd_pulses vdd_drivers vss
xpd en en_ring sleep vdd_pd vss npath_powerdown
xring en_ring tune t1 t2 t3 t4 t5 vdd_ring vss npath_ring
xpulses t1 t2 t3 t4 t5 sleep q1 q2 q3 q4 q5 vdd_pulses vss npath_pulses
xdrv q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 vdd_drivers vss npath_drivers
xbank in out p1 p2 p3 p4 p5 vss npath_bank

* Estimated wire loads, 0.2 fF per um of planned route, in the kit's wiring
* capacitor so that they follow the corner. They go once a block is drawn.

* ring taps to pulse gates, 20 um each
xwt1 t1 vss cparasitic c=4f
xwt2 t2 vss cparasitic c=4f
xwt3 t3 vss cparasitic c=4f
xwt4 t4 vss cparasitic c=4f
xwt5 t5 vss cparasitic c=4f

* pulse gates to drivers, 10 um each
xwq1 q1 vss cparasitic c=2f
xwq2 q2 vss cparasitic c=2f
xwq3 q3 vss cparasitic c=2f
xwq4 q4 vss cparasitic c=2f
xwq5 q5 vss cparasitic c=2f

* phase straps along the bank, 40 um each
xwp1 p1 vss cparasitic c=8f
xwp2 p2 vss cparasitic c=8f
xwp3 p3 vss cparasitic c=8f
xwp4 p4 vss cparasitic c=8f
xwp5 p5 vss cparasitic c=8f

* input and output buses across the five paths, 50 um each
xwin in vss cparasitic c=10f
xwout out vss cparasitic c=10f

* enable and sleep, 30 um each
xwen en_ring vss cparasitic c=6f
xwsl sleep vss cparasitic c=6f
.ends
