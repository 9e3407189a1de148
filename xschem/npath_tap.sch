v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=vdd}
N 20 -170 20 -150 {lab=u}
N 20 -30 20 -50 {lab=u}
N 20 30 20 50 {lab=vss}
N 300 -230 300 -250 {lab=vdd}
N 300 -170 300 -150 {lab=x}
N 300 -30 300 -50 {lab=x}
N 300 30 300 50 {lab=vss}
N 580 -430 580 -450 {lab=vdd}
N 580 -370 580 -350 {lab=m}
N 580 -230 580 -250 {lab=m}
N 580 -170 580 -150 {lab=y}
N 580 -30 580 -50 {lab=y}
N 580 30 580 50 {lab=vss}
N 860 -30 860 -50 {lab=y}
N 860 30 860 50 {lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=t}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=sleep}
C {opin.sym} -200 -340 0 0 {name=p3 lab=x}
C {opin.sym} -200 -310 0 0 {name=p4 lab=y}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vss}
T {stop output NOR} 680 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpu
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=u}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=t}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {tap inverter, a third
of the ring node's load} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mnu
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=u}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=t}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=Mpx
l=0.13u
w=7.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -150 0 1 {name=l10 lab=x}
C {lab_pin.sym} 260 -200 0 0 {name=l11 lab=u}
C {lab_pin.sym} 300 -200 0 1 {name=l12 lab=vdd}
T {start output, drives
one NAND input} 240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=Mnx
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -50 0 1 {name=l13 lab=x}
C {lab_pin.sym} 300 50 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l15 lab=u}
C {lab_pin.sym} 300 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=Mpa
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -450 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -350 0 1 {name=l18 lab=m}
C {lab_pin.sym} 540 -400 0 0 {name=l19 lab=sleep}
C {lab_pin.sym} 580 -400 0 1 {name=l20 lab=vdd}
T {stop output NOR, its slow rise
is off the critical edge} 680 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=Mpb
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -250 0 1 {name=l21 lab=m}
C {lab_pin.sym} 580 -150 0 1 {name=l22 lab=y}
C {lab_pin.sym} 540 -200 0 0 {name=l23 lab=u}
C {lab_pin.sym} 580 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mna
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 1 {name=l25 lab=y}
C {lab_pin.sym} 580 50 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l27 lab=u}
C {lab_pin.sym} 580 0 0 1 {name=l28 lab=vss}
T {stop output falls through one
NMOS, sets the pulse end} 520 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mnb
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -50 0 1 {name=l29 lab=y}
C {lab_pin.sym} 860 50 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l31 lab=sleep}
C {lab_pin.sym} 860 0 0 1 {name=l32 lab=vss}
T {holds stop low
in power-down} 800 70 0 0 0.2 0.2 {}
