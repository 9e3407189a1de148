* bank: one path switched on, its switch resistances, R1, R2, C1 and C2

.option method=gear reltol=1e-4

* phase 1 held on, the other four off
vp1 p1 0 {vdd}
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

* 50 mV open-circuit from a 50 ohm source (1 V in the ac analysis)
vsrc src 0 dc 0 ac 1 pwl(0 0 1n 0 2n 50m)
vsense src feed 0
rsrc feed in 50

* next stage, with a 50 ohm return so that a DC current flows through the path
xload out 0 cap_cmim w=8.1u l=8.1u
rret out 0 50

xdut in out p1 p2 p3 p4 p5 0 npath_bank

.control
save v(in) v(out) v(xdut.x1.a) v(xdut.x1.b) v(xdut.x1.c) i(vsense)

* An operating point that fails turns silently into a transient one, so the
* resistances come from the settled drops of a transient.
tran 10p 30n
meas tran v_in find v(in) at=28n
meas tran v_a find v(xdut.x1.a) at=28n
meas tran v_b find v(xdut.x1.b) at=28n
meas tran v_c find v(xdut.x1.c) at=28n
meas tran v_out find v(out) at=28n
meas tran i_path find i(vsense) at=28n
let ron_in = (v_in - v_a) / i_path
let r1 = (v_a - v_b) / i_path
let r2 = (v_b - v_c) / i_path
let ron_out = (v_c - v_out) / i_path
set ron_in = $&ron_in
set r1 = $&r1
set r2 = $&r2
set ron_out = $&ron_out

* C1 and C2 from the current balance at b and at c, with the resistances above
ac lin 1 300e6 300e6
let w = 2 * pi * 300e6
let ib = (v(xdut.x1.a) - v(xdut.x1.b)) / $r1 - (v(xdut.x1.b) - v(xdut.x1.c)) / $r2
let ic = (v(xdut.x1.b) - v(xdut.x1.c)) / $r2 - (v(xdut.x1.c) - v(out)) / $ron_out
let c1_pf = 1e12 * imag(ib / v(xdut.x1.b)) / w
let c2_pf = 1e12 * imag(ic / v(xdut.x1.c)) / w
let ron_in_ohm = $ron_in
let ron_out_ohm = $ron_out
let r1_ohm = $r1
let r2_ohm = $r2
let rin_ohm = r1_ohm + ron_in_ohm
print ron_in_ohm ron_out_ohm r1_ohm r2_ohm rin_ohm c1_pf c2_pf
.endc

.end
