* locked_sleep: VDD current of the locked filter in power-down with the reference running

.include ../spice/npath_locked.spice
.include ../build/logic/npath_fll.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4 klu

vdd vdd 0 {vdd}
vkit vkit 0 {vdd}

* The loop logic is its synthesised netlist of kit cells at transistor level.
* The reference runs at 38.4 MHz and lock_en is high, as in a radio that
* sleeps between pulses while its loop is enabled; en stays low.
vref refin 0 pulse(0 {vdd} 2n 50p 50p 12.97n 26.04n)
xbref ref refin vkit 0 sg13g2_buf_2
vrst rstin 0 pwl(0 0 0.3n 0 0.32n {vdd})
xbrst rst_n rstin vkit 0 sg13g2_buf_2
ven enin 0 0
xben en enin vkit 0 sg13g2_buf_2
rsrc in 0 50
xload out 0 cap_cmim w=8.1u l=8.1u

xdut in out en ref rst_n vkit vkit vkit 0 vkit vkit 0 vkit 0 locked slow fast vdd 0 npath_locked

.control
save i(vdd) v(ref) v(xdut.xtuned.tune) v(xdut.ck_en)

* An operating point that fails turns silently into a transient one, so the
* current is read over one whole reference period late in a transient. Only
* the reference's edges move anything, so the step is left to the error
* control between them.
tran 20p 81n 0 1n
let idd_avg = 0
let tune_low = -1
let ck_en_max = -1
meas tran idd_avg avg i(vdd) from=54.08n to=80.12n
meas tran tune_low min v(xdut.xtuned.tune) from=54.08n to=80.12n
meas tran ck_en_max max v(xdut.ck_en) from=54.08n to=80.12n
if tune_low < 0 or ck_en_max < 0
  echo "locked_sleep: a measure failed"
  quit 1
end
let idd_ua = -1e6 * idd_avg
print idd_ua tune_low ck_en_max
.endc

.end
