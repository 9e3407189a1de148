* The cells of bench filter
* npath_core, extracted by Magic
.subckt npath_core in out en tune vdd_pd vdd_ring vdd_pulses vdd_drivers vss
X0 out p1 c1 vss sg13_lv_nmos w=2u l=0.13u
C0 out vss 1f
.ends npath_core
