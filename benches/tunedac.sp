* tunedac: every code's level into the stopped ring's tune pin, then the start from en low at code 32 into the running ring

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, because the extracted DAC's couplings make the matrix large: the same
* figures in a third of the time of the default solver.
.option method=gear reltol=1e-3 klu

* The start: en rises at start and the ring runs for wait. The control block
* repeats these numbers.
.param start=0.3n wait=20n edge=50p

* supplies: the DAC, the ring, its load and the kit cells apart
vdac vdac 0 {vdd}
vring vring 0 {vdd}
vload vload 0 {vdd}
vkit vkit 0 {vdd}

* Code bits from one code source, so that a dc sweep of it sets every code
* in turn. The transient runs at its own value, code 32.
vcode code 0 32
bc0 c0in 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bc1 c1in 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2 c2in 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3 c3in 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4 c4in 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc5 c5in 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* The dc sweep takes the dc values: the string on and the ring stopped, as
* in power-down, where its PMOS sources still forward-bias the well. The
* transient starts from both low and raises them together, as the locked
* filter does.
ven enin 0 dc {vdd} pwl(0 0 {start} 0 {start + edge} {vdd})
vring_en ringin 0 dc 0 pwl(0 0 {start} 0 {start + edge} {vdd})

* drivers: kit buffers, as the loop logic's flops will be
xb0 code0 c0in vkit 0 sg13g2_buf_2
xb1 code1 c1in vkit 0 sg13g2_buf_2
xb2 code2 c2in vkit 0 sg13g2_buf_2
xb3 code3 c3in vkit 0 sg13g2_buf_2
xb4 code4 c4in vkit 0 sg13g2_buf_2
xb5 code5 c5in vkit 0 sg13g2_buf_2
xben en enin vkit 0 sg13g2_buf_2
xbring en_ring ringin vkit 0 sg13g2_buf_2

xdut code0 code1 code2 code3 code4 code5 en tune vdac 0 npath_tunedac
xring en_ring tune t1 t2 t3 t4 t5 vring 0 npath_ring

* estimated route from the DAC to the ring's tune pin
xroute tune 0 cap_cmim w=5.8u l=5.8u

* Tap load: the pulse generator's input inverter on each tap, with its
* fan-out as a capacitor. Against the whole pulse generator (schematics,
* tt, 0.95 V tune) the ring runs 0.2% faster and its tune current differs
* by 40 nA, and the run takes a fifth of the time.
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
set numdgt=10
save v(tune) v(en) i(vdac)

* Static levels, solved well past the default tolerance, since code 63 sits
* within microvolts of vdd. A tighter vntol fails to converge at ss_cold.
option reltol=1e-5 vntol=1e-7
dc vcode 0 63 1
if length(v(tune)) <> 64
  echo "tunedac: the code sweep does not hold 64 codes"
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
let band = (code63_v - code0_v) / 63 / 2
let code63_drop_mv = 1e3 * (@vdac[dc] - code63_v)
print code0_v code32_v code63_v code63_drop_mv min_step_mv max_step_mv

* Each analysis is a plot of its own, so the figures that the start needs
* are carried over as variables.
set code32 = $&code32_v
set band = $&band

* Start, at the deck's loose reltol, because the ring sets every time step
* and the bands are millivolts wide.
option reltol=1e-3 vntol=1e-6
let finish = 0.3e-9 + 20e-9
set finish = $&finish
tran 10p $finish

let vdd_v = @vdac[dc]
let half = vdd_v / 2

* Every measure is preset to -1, which a failed measure leaves in place,
* and checked before use.

* The final level is the average over the last nanosecond, as are the
* averages of tune every 0.25 ns after en, because the ring's kickback
* leaves about 12 mV of ripple on tune.
let finish = $finish
let final_from = finish - 1e-9
let final = -1
let idac = 1
meas tran final avg v(tune) from=$&final_from to=$&finish
meas tran idac avg i(vdac) from=$&final_from to=$&finish
let en_rise = -1
meas tran en_rise when v(en)=$&half rise=1
if final < 0 or idac > 0 or en_rise < 0
  echo "tunedac: no settled start"
  quit 1
end
let bins = floor((finish - en_rise - 1e-9) / 0.25e-9)
let ends = vector(bins)
let errors = vector(bins)
let k = 0
while k < bins
  let bin_start = en_rise + k * 0.25e-9
  let bin_end = bin_start + 1e-9
  let bin = -1
  meas tran bin avg v(tune) from=$&bin_start to=$&bin_end
  if bin < 0
    echo "tunedac: no average of tune at $&bin_start s"
    quit 1
  end
  let ends[k] = bin_end
  let errors[k] = abs(bin - final)
  let k = k + 1
end

* settled from the end of the last average outside each band
let limits = vector(3)
let limits[0] = $band
let limits[1] = 10e-3
let limits[2] = 100e-3
let settled = vector(3)
let j = 0
while j < 3
  let settled[j] = -1
  let k = 0
  while k < bins
    if errors[k] > limits[j]
      let settled[j] = ends[k]
    end
    let k = k + 1
  end
  if settled[j] < 0
    echo "tunedac: tune never left its final band, so the start was not seen"
    quit 1
  end
  let j = j + 1
end
if settled[0] > finish - 5e-9
  echo "tunedac: tune settles too late to judge its final level"
  quit 1
end
let settle_ns = 1e9 * (settled[0] - en_rise)
let settle_10mv_ns = 1e9 * (settled[1] - en_rise)
let settle_100mv_ns = 1e9 * (settled[2] - en_rise)

* the running ring's well current against the stopped one, at code 32
let code32_run_v = final
let run_shift_mv = 1e3 * (final - $code32)
let power_uw = -1e6 * idac * vdd_v
print settle_ns settle_10mv_ns settle_100mv_ns code32_run_v run_shift_mv power_uw
.endc

.end
