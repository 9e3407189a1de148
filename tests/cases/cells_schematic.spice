* The cells of bench filter
.subckt npath_core in out en tune vdd_pd vdd_ring vdd_pulses vdd_drivers vss
xbank in out p1 p2 p3 p4 p5 vss npath_bank
.ends
