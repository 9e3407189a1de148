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
L 4 100 0 80 0 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=p1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=p2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=p3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=p4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=p5 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {in} -75 -66 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {p1} -75 -26 0 0 0.2 0.2 {}
T {p2} -75 -6 0 0 0.2 0.2 {}
T {p3} -75 14 0 0 0.2 0.2 {}
T {p4} -75 34 0 0 0.2 0.2 {}
T {p5} -75 54 0 0 0.2 0.2 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.2 0.2 {}
T {@name} 85 -100 0 1 0.2 0.2 {}
