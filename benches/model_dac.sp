* model dac: the tune DAC's level at every code, into the stopped ring

.option method=gear

vdac vdac 0 {vdd}
vring vring 0 {vdd}
vload vload 0 {vdd}
vkit vkit 0 {vdd}

* code bits from one code source, which the dc sweep steps from 0 to 63
vcode code 0 0
bc0 c0in 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bc1 c1in 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2 c2in 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3 c3in 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4 c4in 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc5 c5in 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* The ring is stopped, as in power-down, where its PMOS sources forward-bias
* the well all the same. The running ring moves code 32 by under a
* millivolt against this (the tunedac bench's run_shift_mv).
vring_en ringin 0 0

xb0 code0 c0in vkit 0 sg13g2_buf_2
xb1 code1 c1in vkit 0 sg13g2_buf_2
xb2 code2 c2in vkit 0 sg13g2_buf_2
xb3 code3 c3in vkit 0 sg13g2_buf_2
xb4 code4 c4in vkit 0 sg13g2_buf_2
xb5 code5 c5in vkit 0 sg13g2_buf_2
xbring en_ring ringin vkit 0 sg13g2_buf_2

* en is held high, so the string runs
xdut code0 code1 code2 code3 code4 code5 vkit tune vdac 0 npath_tunedac
xring en_ring tune t1 t2 t3 t4 t5 vring 0 npath_ring
xroute tune 0 cap_cmim w=5.8u l=5.8u

* tap load as in the tunedac bench
xlp1 u1 t1 vload vload sg13_lv_pmos w=6u l=0.13u ng=2
xln1 u1 t1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xlp2 u2 t2 vload vload sg13_lv_pmos w=6u l=0.13u ng=2
xln2 u2 t2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xlp3 u3 t3 vload vload sg13_lv_pmos w=6u l=0.13u ng=2
xln3 u3 t3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xlp4 u4 t4 vload vload sg13_lv_pmos w=6u l=0.13u ng=2
xln4 u4 t4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xlp5 u5 t5 vload vload sg13_lv_pmos w=6u l=0.13u ng=2
xln5 u5 t5 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xcu1 u1 0 cap_cmim w=4.5u l=4.5u
xcu2 u2 0 cap_cmim w=4.5u l=4.5u
xcu3 u3 0 cap_cmim w=4.5u l=4.5u
xcu4 u4 0 cap_cmim w=4.5u l=4.5u
xcu5 u5 0 cap_cmim w=4.5u l=4.5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option reltol=1e-5 vntol=1e-7
save v(tune)
dc vcode 0 63 1
if length(v(tune)) <> 64
  echo "model dac: the code sweep does not hold 64 codes"
  quit 1
end
let levels = v(tune)

setplot new
let code = vector(64)
let level = vector(64)
let level = dc1.levels
setscale code
wrdata dac_levels.dat level
.endc

.end
