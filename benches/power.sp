* power: supply power of each block while filtering, with the blocks on separate supplies

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

* The filter is assembled here as in the top level, with the same wire loads,
* so that each block can have a supply of its own.
vpd vdd_pd 0 {vdd}
vring vdd_ring 0 {vdd}
vpulses vdd_pulses 0 {vdd}
vdrv vdd_drv 0 {vdd}
vbuf vdd_buf 0 {vdd}
vtune tsrc 0 {vtune}
rtune tsrc tune 1k
ven enin 0 pwl(0 0 1n 0 1.02n {vdd})
xbuf en enin vdd_buf 0 sg13g2_buf_2
vsrc s1 0 sin(0 0.1 3.5e9)
rsrc s1 in 50
xload out 0 cap_cmim w=8.1u l=8.1u

xpd en en_ring sleep vdd_pd 0 npath_powerdown
xring en_ring tune t1 t2 t3 t4 t5 vdd_ring 0 npath_ring
xpulses t1 t2 t3 t4 t5 sleep q1 q2 q3 q4 q5 vdd_pulses 0 npath_pulses
xdrv q1 q2 q3 q4 q5 p1 p2 p3 p4 p5 vdd_drv 0 npath_drivers
xbank in out p1 p2 p3 p4 p5 0 npath_bank

xwt1 t1 0 cparasitic c=4f
xwt2 t2 0 cparasitic c=4f
xwt3 t3 0 cparasitic c=4f
xwt4 t4 0 cparasitic c=4f
xwt5 t5 0 cparasitic c=4f
xwq1 q1 0 cparasitic c=2f
xwq2 q2 0 cparasitic c=2f
xwq3 q3 0 cparasitic c=2f
xwq4 q4 0 cparasitic c=2f
xwq5 q5 0 cparasitic c=2f
xwp1 p1 0 cparasitic c=8f
xwp2 p2 0 cparasitic c=8f
xwp3 p3 0 cparasitic c=8f
xwp4 p4 0 cparasitic c=8f
xwp5 p5 0 cparasitic c=8f
xwin in 0 cparasitic c=10f
xwout out 0 cparasitic c=10f
xwen en_ring 0 cparasitic c=6f
xwsl sleep 0 cparasitic c=6f

.control
save i(vpd) i(vring) i(vpulses) i(vdrv) i(vtune)
tran 1p 6n
meas tran i_pd avg i(vpd) from=3n to=6n
meas tran i_ring avg i(vring) from=3n to=6n
meas tran i_pulses avg i(vpulses) from=3n to=6n
meas tran i_drivers avg i(vdrv) from=3n to=6n
meas tran i_tune avg i(vtune) from=3n to=6n
let supply = @vring[dc]
let powerdown_mw = -1e3 * supply * i_pd
let ring_mw = -1e3 * supply * i_ring
let pulses_mw = -1e3 * supply * i_pulses
let drivers_mw = -1e3 * supply * i_drivers
let tune_mw = -1e3 * @vtune[dc] * i_tune
let total_mw = powerdown_mw + ring_mw + pulses_mw + drivers_mw + tune_mw
print powerdown_mw ring_mw pulses_mw drivers_mw tune_mw total_mw
.endc

.end
