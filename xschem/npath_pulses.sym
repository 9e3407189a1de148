v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 40 -80 40 {}
L 4 80 60 100 60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=t1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=t4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=t5 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=sleep dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ck_en dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=q1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=q2 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=q3 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=q4 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=q5 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ck dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {t1} -75 -66 0 0 0.2 0.2 {}
T {t2} -75 -46 0 0 0.2 0.2 {}
T {t3} -75 -26 0 0 0.2 0.2 {}
T {t4} -75 -6 0 0 0.2 0.2 {}
T {t5} -75 14 0 0 0.2 0.2 {}
T {sleep} -75 54 0 0 0.2 0.2 {}
T {ck_en} -75 34 0 0 0.2 0.2 {}
T {ck} 75 54 0 1 0.2 0.2 {}
T {q1} 75 -46 0 1 0.2 0.2 {}
T {q2} 75 -26 0 1 0.2 0.2 {}
T {q3} 75 -6 0 1 0.2 0.2 {}
T {q4} 75 14 0 1 0.2 0.2 {}
T {q5} 75 34 0 1 0.2 0.2 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.2 0.2 {}
T {@name} 85 -120 0 1 0.2 0.2 {}
