* model dac: the tune DAC's level at every code, into the running ring

.option method=gear reltol=1e-3
.param step=1.5n lead=1n edge=50p

vdac vdac 0 {vdd}
vring vring 0 {vdd}
vload vload 0 {vdd}
vkit vkit 0 {vdd}

* codes count up from 0, one a step, and 63 holds after the last pulse
vc0 c0p 0 pulse(0 {vdd} {lead + step} {edge} {edge} {step - edge} {2*step} 32)
vc1 c1p 0 pulse(0 {vdd} {lead + 2*step} {edge} {edge} {2*step - edge} {4*step} 16)
vc2 c2p 0 pulse(0 {vdd} {lead + 4*step} {edge} {edge} {4*step - edge} {8*step} 8)
vc3 c3p 0 pulse(0 {vdd} {lead + 8*step} {edge} {edge} {8*step - edge} {16*step} 4)
vc4 c4p 0 pulse(0 {vdd} {lead + 16*step} {edge} {edge} {16*step - edge} {32*step} 2)
vh0 c0in c0p pwl(0 0 {lead + 64*step} 0 {lead + 64*step + edge} {vdd})
vh1 c1in c1p pwl(0 0 {lead + 64*step} 0 {lead + 64*step + edge} {vdd})
vh2 c2in c2p pwl(0 0 {lead + 64*step} 0 {lead + 64*step + edge} {vdd})
vh3 c3in c3p pwl(0 0 {lead + 64*step} 0 {lead + 64*step + edge} {vdd})
vh4 c4in c4p pwl(0 0 {lead + 64*step} 0 {lead + 64*step + edge} {vdd})
vc5 c5in 0 pwl(0 0 {lead + 32*step} 0 {lead + 32*step + edge} {vdd})
vring_en ringin 0 pwl(0 0 0.2n 0 {0.2n + edge} {vdd})

xb0 code0 c0in vkit 0 sg13g2_buf_2
xb1 code1 c1in vkit 0 sg13g2_buf_2
xb2 code2 c2in vkit 0 sg13g2_buf_2
xb3 code3 c3in vkit 0 sg13g2_buf_2
xb4 code4 c4in vkit 0 sg13g2_buf_2
xb5 code5 c5in vkit 0 sg13g2_buf_2
xbring en_ring ringin vkit 0 sg13g2_buf_2

* en is held high, so the string runs from the operating point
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
save v(tune)
let step = 1.5e-9
let lead = 1e-9
let finish = lead + 64 * step + 3e-9
tran 10p $&finish

* each code over the last half of its step, code 63 over its last 3 ns
let levels = vector(64)
let k = 0
while k < 64
  let window_end = lead + (k + 1) * step
  let window_start = window_end - step / 2
  if k = 63
    let window_end = finish
    let window_start = finish - 3e-9
  end
  let level = -1
  meas tran level avg v(tune) from=$&window_start to=$&window_end
  if level < 0
    echo "model dac: no level for code $&k"
    quit 1
  end
  let levels[k] = level
  let k = k + 1
end

setplot new
let code = vector(64)
let level = vector(64)
let level = tran1.levels
setscale code
wrdata dac_levels.dat level
.endc

.end
