v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=vdd}
N 20 -170 20 -150 {lab=sleep}
N 20 -30 20 -50 {lab=sleep}
N 20 30 20 50 {lab=vss}
N 300 -230 300 -250 {lab=vdd}
N 300 -170 300 -150 {lab=en_ring}
N 300 -30 300 -50 {lab=en_ring}
N 300 30 300 50 {lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=en}
C {opin.sym} -200 -370 0 0 {name=p2 lab=en_ring}
C {opin.sym} -200 -340 0 0 {name=p3 lab=sleep}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mp1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=sleep}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {input buffer, sleep high while en is low,
its fall sized for a fast enable} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=sleep}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=Mp2
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -150 0 1 {name=l10 lab=en_ring}
C {lab_pin.sym} 260 -200 0 0 {name=l11 lab=sleep}
C {lab_pin.sym} 300 -200 0 1 {name=l12 lab=vdd}
T {drives the ring NAND's enable inputs,
a strong rise so the ring starts at once} 240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=Mn2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -50 0 1 {name=l13 lab=en_ring}
C {lab_pin.sym} 300 50 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l15 lab=sleep}
C {lab_pin.sym} 300 0 0 1 {name=l16 lab=vss}
