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
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=code0 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=code1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=code2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=code3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=code4 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=code5 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=tune dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {code0} -75 -66 0 0 0.2 0.2 {}
T {code1} -75 -46 0 0 0.2 0.2 {}
T {code2} -75 -26 0 0 0.2 0.2 {}
T {code3} -75 -6 0 0 0.2 0.2 {}
T {code4} -75 14 0 0 0.2 0.2 {}
T {code5} -75 34 0 0 0.2 0.2 {}
T {en} -75 54 0 0 0.2 0.2 {}
T {tune} 75 -6 0 1 0.2 0.2 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.2 0.2 {}
T {@name} 85 -120 0 1 0.2 0.2 {}
