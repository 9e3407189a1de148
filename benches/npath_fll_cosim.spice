* npath_fll in a digital simulator through d_cosim, whose model (fll_cells)
* the deck gives. Each output reaches the analog blocks through a kit buffer
* at transistor level, as the logic's own output cell would, and a kit
* buffer's input loads ckdiv.
.subckt npath_fll ref_clk rst_n en lock_en target0 target1 target2 target3 target4 target5
+ target6 target7 ckdiv code0 code1 code2 code3 code4 code5 ck_en locked slow fast vdd vss
aread [ref_clk rst_n en lock_en target0 target1 target2 target3 target4 target5 target6
+ target7 ckdiv] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12] reader
.model reader adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9] null fll_cells
adrive [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
xo0 code0 a0 vdd vss sg13g2_buf_1
xo1 code1 a1 vdd vss sg13g2_buf_1
xo2 code2 a2 vdd vss sg13g2_buf_1
xo3 code3 a3 vdd vss sg13g2_buf_1
xo4 code4 a4 vdd vss sg13g2_buf_1
xo5 code5 a5 vdd vss sg13g2_buf_1
xo6 ck_en a6 vdd vss sg13g2_buf_1
xo7 locked a7 vdd vss sg13g2_buf_1
xo8 slow a8 vdd vss sg13g2_buf_1
xo9 fast a9 vdd vss sg13g2_buf_1
xclock ckdiv_load ckdiv vdd vss sg13g2_buf_1
.ends
