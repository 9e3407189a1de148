v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=vdd}
N 20 -170 20 -150 {lab=q}
N 300 -230 300 -250 {lab=vdd}
N 300 -170 300 -150 {lab=q}
N 160 -30 160 -50 {lab=q}
N 160 30 160 50 {lab=m}
N 160 170 160 150 {lab=m}
N 160 230 160 250 {lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=x}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=y}
C {opin.sym} -200 -340 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpa
l=0.13u
w=7u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=q}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {pulse end, strong so q rises
before the pulse widens} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=Mpb
l=0.13u
w=7u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -150 0 1 {name=l6 lab=q}
C {lab_pin.sym} 260 -200 0 0 {name=l7 lab=y}
C {lab_pin.sym} 300 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=Mna
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -50 0 1 {name=l9 lab=q}
C {lab_pin.sym} 160 50 0 1 {name=l10 lab=m}
C {lab_pin.sym} 120 0 0 0 {name=l11 lab=x}
C {lab_pin.sym} 160 0 0 1 {name=l12 lab=vss}
T {stacked pull-down, 2x
to start the pulse fast} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 200 0 0 {name=Mnb
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 150 0 1 {name=l13 lab=m}
C {lab_pin.sym} 160 250 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l15 lab=y}
C {lab_pin.sym} 160 200 0 1 {name=l16 lab=vss}
