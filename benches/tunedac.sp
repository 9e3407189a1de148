* tunedac: every code into the running ring's tune pin, then the start from en low at code 32

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Loose reltol: the code levels move by under 0.1 mV against 1e-4 and the
* run takes a quarter of the time, since the ring sets every time step.
.option method=gear reltol=1e-3

* Timing: code 0 from the operating point until lead + step, then one code
* a step, code 63 held for hold more, en low for off at code 32, and the
* start watched for wait. The control block repeats these numbers.
.param step=1.5n lead=1n hold=4n off=3n wait=20n edge=50p
.param stair={lead + 64*step}
.param stop={stair + hold}
.param start={stop + off}

* supplies: the DAC, the ring, its load and the kit cells apart
vdac vdac 0 {vdd}
vring vring 0 {vdd}
vload vload 0 {vdd}
vkit vkit 0 {vdd}

* Code bits: code0 to code4 count as pulse trains that end together at
* stair, and a step added in series holds them high until stop, so code 63
* settles before the start runs at code 32.
vc0 c0p 0 pulse(0 {vdd} {lead + step} {edge} {edge} {step - edge} {2*step} 32)
vc1 c1p 0 pulse(0 {vdd} {lead + 2*step} {edge} {edge} {2*step - edge} {4*step} 16)
vc2 c2p 0 pulse(0 {vdd} {lead + 4*step} {edge} {edge} {4*step - edge} {8*step} 8)
vc3 c3p 0 pulse(0 {vdd} {lead + 8*step} {edge} {edge} {8*step - edge} {16*step} 4)
vc4 c4p 0 pulse(0 {vdd} {lead + 16*step} {edge} {edge} {16*step - edge} {32*step} 2)
vh0 c0in c0p pwl(0 0 {stair} 0 {stair + edge} {vdd} {stop} {vdd} {stop + edge} 0)
vh1 c1in c1p pwl(0 0 {stair} 0 {stair + edge} {vdd} {stop} {vdd} {stop + edge} 0)
vh2 c2in c2p pwl(0 0 {stair} 0 {stair + edge} {vdd} {stop} {vdd} {stop + edge} 0)
vh3 c3in c3p pwl(0 0 {stair} 0 {stair + edge} {vdd} {stop} {vdd} {stop + edge} 0)
vh4 c4in c4p pwl(0 0 {stair} 0 {stair + edge} {vdd} {stop} {vdd} {stop + edge} 0)
vc5 c5in 0 pwl(0 0 {lead + 32*step} 0 {lead + 32*step + edge} {vdd})

* en high from the operating point, low from stop to start; the ring starts
* at 0.2 ns and stops and starts with en, as in the locked filter
ven enin 0 pwl(0 {vdd} {stop} {vdd} {stop + edge} 0 {start} 0 {start + edge} {vdd})
vring_en ringin 0 pwl(0 0 0.2n 0 {0.2n + edge} {vdd} {stop} {vdd} {stop + edge} 0 {start} 0 {start + edge} {vdd})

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
save v(tune) v(en) i(vdac)
let step = 1.5e-9
let lead = 1e-9
let hold = 4e-9
let off = 3e-9
let wait = 20e-9
let stair = lead + 64 * step
let stop = stair + hold
let start = stop + off
let finish = start + wait
tran 10p $&finish

let vdd_v = @vdac[dc]
let half = vdd_v / 2

* Every measure is preset to -1, which a failed measure leaves in place,
* and checked before use.

* level of each code over the last half of its step, and code 63 over its
* hold, as averages, because the ring's kickback leaves about 12 mV of ripple
* on tune
let levels = vector(64)
let k = 0
while k < 64
  let window_end = lead + (k + 1) * step
  let window_start = window_end - step / 2
  if k = 63
    let window_end = stop
    let window_start = stair + step
  end
  let level = -1
  meas tran level avg v(tune) from=$&window_start to=$&window_end
  if level < 0
    echo "tunedac: no level for code $&k"
    quit 1
  end
  let levels[k] = level
  let k = k + 1
end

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

* start: the final level over the last nanosecond, then 1 ns averages of
* tune every 0.25 ns, and the end of the last one more than half a step
* from the final level
let final_from = finish - 1e-9
let final = -1
let idac = 1
meas tran final avg v(tune) from=$&final_from to=$&finish
meas tran idac avg i(vdac) from=$&final_from to=$&finish
let en_rise = -1
meas tran en_rise when v(en)=$&half rise=1 td=$&start
if final < 0 or idac > 0 or en_rise < 0
  echo "tunedac: no settled start"
  quit 1
end
let band = (code63_v - code0_v) / 63 / 2
let settled = -1
let bins = floor((finish - en_rise - 1e-9) / 0.25e-9)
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
  if abs(bin - final) > band
    let settled = bin_end
  end
  let k = k + 1
end
if settled < 0
  echo "tunedac: tune never left its final band, so the start was not seen"
  quit 1
end
let settle_ns = 1e9 * (settled - en_rise)
let power_uw = -1e6 * idac * vdd_v

print code0_v code32_v code63_v min_step_mv max_step_mv settle_ns power_uw
.endc

.end
