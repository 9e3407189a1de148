* model noise: one path held on at its pulse's peak, its noise at baseband

.param hold=1.2

vp1 p1 0 {hold}
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

vsrc src 0 dc 0 ac 1
rsrc src in 50
xload out 0 cap_cmim w=8.1u l=8.1u
xdut in out p1 p2 p3 p4 p5 0 npath_bank

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* KLU gives wrong noise, so the sparse solver is asked for by name
option sparse
noise v(out) vsrc lin 2 10e6 20e6
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc

.end
