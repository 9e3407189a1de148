* dac: the tune DAC alone, every code into the stopped ring's tune pin

.include ../build/netlist/npath_ring.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, because the extracted DAC's couplings make the matrix large: the same
* figures in a third of the time of the default solver.
.option method=gear klu

vdac vdac 0 {vdd}
vring vring 0 {vdd}
vkit vkit 0 {vdd}

* code bits from one code source, which the dc sweep steps from 0 to 63
vcode code 0 0
bc0 c0in 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bc1 c1in 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2 c2in 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3 c3in 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4 c4in 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc5 c5in 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
xb0 code0 c0in vkit 0 sg13g2_buf_2
xb1 code1 c1in vkit 0 sg13g2_buf_2
xb2 code2 c2in vkit 0 sg13g2_buf_2
xb3 code3 c3in vkit 0 sg13g2_buf_2
xb4 code4 c4in vkit 0 sg13g2_buf_2
xb5 code5 c5in vkit 0 sg13g2_buf_2

* The ring's own tune pin is the load. It is stopped, and its PMOS sources
* on vdd bias the well all the same, as when it runs.
xdut code0 code1 code2 code3 code4 code5 vkit tune vdac 0 npath_tunedac
xring 0 tune t1 t2 t3 t4 t5 vring 0 npath_ring

.control
set numdgt=10
option reltol=1e-5 vntol=1e-7
save v(tune) i(vdac)
dc vcode 0 63 1
if length(v(tune)) <> 64
  echo "dac: the code sweep does not hold 64 codes"
  quit 1
end
let levels = v(tune)
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = levels[k + 1] - levels[k]
  let k = k + 1
end
let code0_v = levels[0]
let code32_v = levels[32]
let code63_v = levels[63]
let min_step_mv = 1e3 * vecmin(steps)
let max_step_mv = 1e3 * vecmax(steps)
let power_uw = -1e6 * i(vdac)[32] * @vdac[dc]
print code0_v code32_v code63_v min_step_mv max_step_mv power_uw
.endc

.end
