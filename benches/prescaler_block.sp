* prescaler block: the divide-by-16 alone, its ck from kit cells at the corner's fastest ring frequency

.include ../build/netlist/npath_prescaler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option reltol=1e-3 vntol=1e-4 abstol=1e-9

vpre vpre 0 {vdd}
vkit vkit 0 {vdd}

* ck comes from a kit NAND held open on its second input, as the clock
* tap's NAND is by ck_en. It rests low for 0.5 ns, then runs at the ring's
* frequency at 0.7 V tune (fck, a parameter of each corner).
.param period = {1 / fck}
.csparam period = {period}
vsrc src 0 pulse({vdd} 0 0.5n 20p 20p {period / 2 - 20p} {period})
xinv srcb src vkit 0 sg13g2_inv_1
xnand ck srcb vkit vkit 0 sg13g2_nand2_1

* ck's route in the core from the clock tap, 3.1 fF in the core's
* extraction, and an estimate for ckdiv's 100 um to the loop logic's buffer
xwck ck 0 cparasitic c=3.1f
xwdiv ckdiv 0 cparasitic c=20f

xdut ck ckdiv vpre 0 npath_prescaler
xload clk ckdiv vkit 0 sg13g2_buf_2

.control
save v(ck) v(ckdiv) i(vpre)

* Fixed steps of a 40th of the clock period, over the rest, up to five
* ckdiv periods to settle and 16 to count
let step = period / 40
set step = $&step
let stop = 0.5e-9 + 22 * 16 * period
set stop = $&stop
tran $step $stop 0 $step

let vdd_v = @vpre[dc]
let half = vdd_v / 2

* 16 ckdiv periods from the second rise
let first = -1
let last = -1
meas tran first when v(ckdiv)=$&half rise=2
meas tran last when v(ckdiv)=$&half rise=18
if first < 0 or last < 0
  echo "prescaler_block: no 16 ckdiv periods"
  quit 1
end

* ck rises in (first, last], counted on every time point
let rows = length(time)
let high = v(ck) gt half
let rising = high[1,rows-1] and not(high[0,rows-2])
let after = time[1,rows-1] gt first
let within = time[1,rows-1] le last
let counted = nint(mean(rising * after * within) * (rows - 1))
let ratio_error = counted - 16 * 16

let idiv = 1
meas tran idiv avg i(vpre) from=$&first to=$&last
if idiv > 0
  echo "prescaler_block: no supply current"
  quit 1
end

let ck_ghz = counted / (last - first) / 1e9
let ckdiv_mhz = 16 / (last - first) / 1e6
let power_uw = -1e6 * vdd_v * idiv
print ratio_error ck_ghz ckdiv_mhz power_uw
.endc

.end
