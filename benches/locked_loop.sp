* locked loop: the locked filter from reset with lock_en high, its RTL with short windows in d_cosim

.include ../spice/npath_locked.spice
.include ../benches/npath_fll_cosim.spice

* KLU, because the extracted DAC's couplings make the matrix large: the same
* figures in a third of the time of the default solver.
.option method=gear reltol=1e-4 xtrtol=7 klu

* ngspice cuts trtol from 7 to 1 wherever an XSPICE model is present, which
* doubled the time points here; xtrtol=7 gives the error control of the
* filter bench.

* The RTL runs in Icarus, with windows short enough for a few code updates
* in a transient of the whole circuit, and logs every window it reads.
.model fll_cells d_cosim simulation="ivlng" sim_args=["npath_fll_loop.vvp"]

vdd vdd 0 {vdd}
vkit vkit 0 {vdd}

* reference at 38.4 MHz, reset released at 0.1 ns, enable and lock_en at
* 0.2 ns, from kit buffers; target 91 (0101 1011) at the rails
vref refin 0 pulse(0 {vdd} 2n 50p 50p 12.97n 26.04n)
xbref ref refin vkit 0 sg13g2_buf_2
vrst rstin 0 pwl(0 0 0.1n 0 0.12n {vdd})
xbrst rst_n rstin vkit 0 sg13g2_buf_2
ven enin 0 pwl(0 0 0.2n 0 0.22n {vdd})
xben en enin vkit 0 sg13g2_buf_2
xblock lock_en enin vkit 0 sg13g2_buf_2

rsrc in 0 50
xload out 0 cap_cmim w=8.1u l=8.1u

xdut in out en ref rst_n lock_en vkit vkit 0 vkit vkit 0 vkit 0 locked slow fast vdd 0 npath_locked

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.xtuned.tune)

* stopped just past the end, as in the locked bench
stop when time > 1.4u
tran 4p 1.41u
let tune_end = -1
meas tran tune_end avg v(xdut.xtuned.tune) from=1.35u to=1.4u
print tune_end
.endc

.end
