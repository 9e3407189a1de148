* ideal five-path filter: fixed-resistance switches, for the model's tests (ngspice -b ideal_npath.sp writes ideal_npath.dat)

.param fc=3.5e9
.param duty=0.19
.param amp=10m
.param r1=17 c1=0.4p r2=235 c2=1.03p

* three tones in series, fc and fc +- 1.5 GHz
vlo src mid1 sin(0 {amp} {fc - 1.5e9})
vmid mid1 mid2 sin(0 {amp} {fc})
vhi mid2 0 sin(0 {amp} {fc + 1.5e9})
rsrc src in 50
cin in 0 20f

.model swin sw vt=0.6 vh=0 ron=60 roff=1e12
.model swout sw vt=0.6 vh=0 ron=165 roff=1e12

.subckt path in out p
s1 in a p 0 swin
ra a b {r1}
cb b 0 {c1}
rb b c {r2}
cc c 0 {c2}
s2 c out p 0 swout
.ends

* phase k turns on at k/5 of the period and is duty/fc wide at half height
vp1 p1 0 pulse(0 1.2 {0 / (5 * fc)} 1f 1f {duty / fc - 1f} {1 / fc})
vp2 p2 0 pulse(0 1.2 {1 / (5 * fc)} 1f 1f {duty / fc - 1f} {1 / fc})
vp3 p3 0 pulse(0 1.2 {2 / (5 * fc)} 1f 1f {duty / fc - 1f} {1 / fc})
vp4 p4 0 pulse(0 1.2 {3 / (5 * fc)} 1f 1f {duty / fc - 1f} {1 / fc})
vp5 p5 0 pulse(0 1.2 {4 / (5 * fc)} 1f 1f {duty / fc - 1f} {1 / fc})

x1 in out p1 path
x2 in out p2 path
x3 in out p3 path
x4 in out p4 path
x5 in out p5 path
cout out 0 100f

* the slowest mode decays in about 1.4 ns, so it is under 1e-3 when the record starts at 10 ns
.tran 0.25p 16n 10n 0.25p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out)
run
linearize v(out)
wrdata ideal_npath.dat v(out)
.endc

.end
