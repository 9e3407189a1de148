* power: supply power of each block while filtering, with the blocks on separate supplies

.include ../spice/npath_filter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

vpd vdd_pd 0 {vdd}
vring vdd_ring 0 {vdd}
vpulses vdd_pulses 0 {vdd}
vdrv vdd_drv 0 {vdd}
vpre vdd_pre 0 {vdd}
vbuf vdd_buf 0 {vdd}
vtune tsrc 0 {vtune}
rtune tsrc tune 1k
ven enin 0 pwl(0 0 1n 0 1.02n {vdd})
xbuf en enin vdd_buf 0 sg13g2_buf_2
vsrc s1 0 sin(0 0.1 3.5e9)
rsrc s1 in 50
xload out 0 cap_cmim w=8.1u l=8.1u
xdut in out en tune 0 ckdiv vdd_pd vdd_ring vdd_pulses vdd_drv vdd_pre 0 npath_core

.control
save i(vpd) i(vring) i(vpulses) i(vdrv) i(vpre) i(vtune)
tran 1p 6n
meas tran i_pd avg i(vpd) from=3n to=6n
meas tran i_ring avg i(vring) from=3n to=6n
meas tran i_pulses avg i(vpulses) from=3n to=6n
meas tran i_drivers avg i(vdrv) from=3n to=6n
meas tran i_prescaler avg i(vpre) from=3n to=6n
meas tran i_tune avg i(vtune) from=3n to=6n
let supply = @vring[dc]
let powerdown_mw = -1e3 * supply * i_pd
let ring_mw = -1e3 * supply * i_ring
let pulses_mw = -1e3 * supply * i_pulses
let drivers_mw = -1e3 * supply * i_drivers
let prescaler_mw = -1e3 * supply * i_prescaler
let tune_mw = -1e3 * @vtune[dc] * i_tune
let total_mw = powerdown_mw + ring_mw + pulses_mw + drivers_mw + prescaler_mw + tune_mw
print powerdown_mw ring_mw pulses_mw drivers_mw prescaler_mw tune_mw total_mw
.endc

.end
