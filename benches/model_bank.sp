* model bank: switch laws, R1, R2, C1 and C2 of every path, and the input and output node capacitances

.option method=gear reltol=1e-4
.param load_side=8.1u

* every gate off until its path is swept
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vref vref 0 {vdd}

* 50 mV from a 50 ohm source, returned through 50 ohm so that a DC current
* flows through the path that is on
vsrc src 0 dc 50m ac 1
vsense src feed 0
rsrc feed in 50
xload out 0 cap_cmim w={load_side} l={load_side}
rret out 0 50
iout 0 out dc 0 ac 0

xdut in out p1 p2 p3 p4 p5 0 npath_bank

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let vdd_v = @vref[dc]

* switch laws, each path's gate swept with the others off
dc vp1 0 1.4 0.02
wrdata dc1.dat v(in) v(xdut.x1_a) v(xdut.x1_b) v(xdut.x1_c) v(out) i(vsense)
dc vp2 0 1.4 0.02
wrdata dc2.dat v(in) v(xdut.x2_a) v(xdut.x2_b) v(xdut.x2_c) v(out) i(vsense)
dc vp3 0 1.4 0.02
wrdata dc3.dat v(in) v(xdut.x3_a) v(xdut.x3_b) v(xdut.x3_c) v(out) i(vsense)
dc vp4 0 1.4 0.02
wrdata dc4.dat v(in) v(xdut.x4_a) v(xdut.x4_b) v(xdut.x4_c) v(out) i(vsense)
dc vp5 0 1.4 0.02
wrdata dc5.dat v(in) v(xdut.x5_a) v(xdut.x5_b) v(xdut.x5_c) v(out) i(vsense)

* C1 and C2, each path held on at vdd
alter vp1 dc = $&vdd_v
ac lin 3 300e6 600e6
wrdata ac1.dat v(in) v(xdut.x1_a) v(xdut.x1_b) v(xdut.x1_c) v(out)
alter vp1 dc = 0
alter vp2 dc = $&vdd_v
ac lin 3 300e6 600e6
wrdata ac2.dat v(in) v(xdut.x2_a) v(xdut.x2_b) v(xdut.x2_c) v(out)
alter vp2 dc = 0
alter vp3 dc = $&vdd_v
ac lin 3 300e6 600e6
wrdata ac3.dat v(in) v(xdut.x3_a) v(xdut.x3_b) v(xdut.x3_c) v(out)
alter vp3 dc = 0
alter vp4 dc = $&vdd_v
ac lin 3 300e6 600e6
wrdata ac4.dat v(in) v(xdut.x4_a) v(xdut.x4_b) v(xdut.x4_c) v(out)
alter vp4 dc = 0
alter vp5 dc = $&vdd_v
ac lin 3 300e6 600e6
wrdata ac5.dat v(in) v(xdut.x5_a) v(xdut.x5_b) v(xdut.x5_c) v(out)
alter vp5 dc = 0

* input and output nodes with every switch off: the input from the source,
* the output from a 1 A test current
ac lin 3 300e6 600e6
wrdata nodes_in.dat v(in)
alter vsrc acmag = 0
alter iout acmag = 1
ac lin 3 300e6 600e6
wrdata nodes_out.dat v(out)
.endc

.end
