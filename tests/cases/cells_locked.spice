* The cells of bench locked
.include "/project/build/netlist/npath_prescaler.spice"
.include "/project/build/netlist/npath_tunedac.spice"
* npath_core, extracted by Magic
.subckt npath_core in out en tune ck_en ck vdd_pd vdd_ring vdd_pulses vdd_drivers vss
X0 out p1 c1 vss sg13_lv_nmos w=2u l=0.13u
.ends
* sg13g2_buf_1, extracted by Magic
.subckt sg13g2_buf_1 X A VDD VSS
.ends
