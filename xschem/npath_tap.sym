v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=sleep dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=x dir=out}
B 5 77.5 17.5 82.5 22.5 {name=y dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck_en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ck dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {t} -55 -26 0 0 0.2 0.2 {}
T {sleep} -55 14 0 0 0.2 0.2 {}
T {x} 55 -26 0 1 0.2 0.2 {}
T {y} 55 14 0 1 0.2 0.2 {}
T {ck_en} -55 -6 0 0 0.2 0.2 {}
T {ck} 55 -6 0 1 0.2 0.2 {}
T {vdd} 4 -36 0 0 0.2 0.2 {}
T {vss} 4 24 0 0 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.2 0.2 {}
T {@name} 65 -60 0 1 0.2 0.2 {}
