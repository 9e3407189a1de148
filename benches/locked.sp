* locked: the locked filter from reset with lock_en low, the code held at 32, then enable with the DAC's start and tones at fc and fc +- 1.5 GHz

.include ../spice/npath_locked.spice

* The loop logic: its synthesised netlist of kit cells, run by Icarus through
* d_cosim, because at transistor level its 500 cells cost about twenty times
* the core's time a time point. d_cosim does not survive a reset, so each
* run is an ngspice run of its own.
.include ../benches/npath_fll_cosim.spice
.model fll_cells d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/npath_fll_cosim.vvp"]

.param tone=0
.param polarity=1
.param fc=3.5e9
.param offset=1.5e9
* KLU, because the extracted DAC's couplings make the matrix large: the same
* figures in a third of the time of the default solver.
.option method=gear reltol=1e-4 xtrtol=7 klu

* ngspice cuts trtol from 7 to 1 wherever an XSPICE model is present, which
* doubled the time points here; xtrtol=7 gives the error control of the
* filter bench.

* Every run steps by at most 4 ps, as in the filter bench.

* supplies: the kit buffers of the bench have their own, so that power_mw is
* the locked filter's
vdd vdd 0 {vdd}
vkit vkit 0 {vdd}

* reference at 38.4 MHz, reset released at 0.3 ns and enable at 1 ns, from
* kit buffers; lock_en low and target 91 (0101 1011) at the rails
vref refin 0 pulse(0 {vdd} 2n 50p 50p 12.97n 26.04n)
xbref ref refin vkit 0 sg13g2_buf_2
vrst rstin 0 pwl(0 0 0.3n 0 0.32n {vdd})
xbrst rst_n rstin vkit 0 sg13g2_buf_2
ven enin 0 pwl(0 0 1n 0 1.02n {vdd})
xben en enin vkit 0 sg13g2_buf_2

* three tones from a 50 ohm source, 100 mV peak open-circuit together
vsc s1 0 sin(0 {polarity*tone} {fc})
vsl s2 s1 sin(0 {polarity*tone} {fc-offset})
vsh s3 s2 sin(0 {polarity*tone} {fc+offset})
rsrc s3 in 50
vtone tone_level 0 {tone}

* next stage input
xload out 0 cap_cmim w=8.1u l=8.1u

xdut in out en ref rst_n 0 vkit vkit 0 vkit vkit 0 vkit 0 locked slow fast vdd 0 npath_locked

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(en) v(xdut.xtuned.tune) v(xdut.xtuned.xcore_t1) v(xdut.xtuned.xcore_p1) v(xdut.xtuned.xcore_p2) v(xdut.xtuned.xcore_p3) v(xdut.xtuned.xcore_p4) v(xdut.xtuned.xcore_p5) i(vdd)
let tone_v = @vtone[dc]
let half = @vdd[dc] / 2

* With no tone, the ring's frequency once the DAC has settled, input at rest;
* with a tone, one run of the sign pair and the tune level over its fit.
* With d_cosim in the circuit a transient at ss could fail with "timestep
* too small" on its very last point, so each run is stopped just past the
* time it needs instead.
if tone_v = 0
  stop when time > 7n
  tran 4p 7.5n
  let ring_period = -1
  meas tran ring_period trig v(xdut.xtuned.xcore_t1) val=$&half td=4n rise=1 targ v(xdut.xtuned.xcore_t1) val=$&half td=4n rise=6
  if ring_period <= 0
    echo "locked: no ring period after 4 ns"
    quit 1
  end
  let fc_hz = floor(5 / ring_period / 1e6) * 1e6
  echo "fc_hz $&fc_hz" > ring.txt
else
  stop when time > 14n
  tran 4p 14.5n
  let tune_v = -1
  meas tran tune_v avg v(xdut.xtuned.tune) from=8n to=14n
  if tune_v <= 0
    echo "locked: no tune level"
    quit 1
  end
  echo "tune_v $&tune_v" > tune.txt
  wrdata run.dat v(out) v(en) v(xdut.xtuned.xcore_p1) v(xdut.xtuned.xcore_p2) v(xdut.xtuned.xcore_p3) v(xdut.xtuned.xcore_p4) v(xdut.xtuned.xcore_p5) i(vdd)
end
.endc

.end
