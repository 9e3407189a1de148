v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=en_ring dir=out}
B 5 97.5 17.5 102.5 22.5 {name=sleep dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {en} -75 -6 0 0 0.2 0.2 {}
T {en_ring} 75 -26 0 1 0.2 0.2 {}
T {sleep} 75 14 0 1 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.2 0.2 {}
T {@name} 85 -100 0 1 0.2 0.2 {}
