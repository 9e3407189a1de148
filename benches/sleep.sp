* sleep: supply and tune-pin current in power-down

.include ../spice/npath_filter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtune tsrc 0 {vtune}
rtune tsrc tune 1k
ven enin 0 0
xbuf en enin vdrv 0 sg13g2_buf_2
rsrc in 0 50
xload out 0 cap_cmim w=8.1u l=8.1u
xdut in out en tune vdd 0 npath_filter

.control
save i(vdd) i(vtune) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5)

* An operating point that fails turns silently into a transient one, so the
* current is read at the end of a transient instead.
tran 10p 20n
meas tran idd_avg avg i(vdd) from=15n to=20n
meas tran itune_avg avg i(vtune) from=15n to=20n
meas tran gate1 max v(xdut.xcore.p1) from=15n to=20n
meas tran gate2 max v(xdut.xcore.p2) from=15n to=20n
meas tran gate3 max v(xdut.xcore.p3) from=15n to=20n
meas tran gate4 max v(xdut.xcore.p4) from=15n to=20n
meas tran gate5 max v(xdut.xcore.p5) from=15n to=20n
let gate_max = gate1
if gate2 > gate_max
  let gate_max = gate2
end
if gate3 > gate_max
  let gate_max = gate3
end
if gate4 > gate_max
  let gate_max = gate4
end
if gate5 > gate_max
  let gate_max = gate5
end
let gate_mv = 1000 * gate_max
let idd_ua = -1e6 * idd_avg
let itune_ua = -1e6 * itune_avg
print idd_ua itune_ua gate_mv
.endc

.end
