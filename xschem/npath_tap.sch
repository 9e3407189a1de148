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
N 1140 -230 1140 -250 {lab=vdd}
N 1140 -170 1140 -150 {lab=ck}
N 1420 -230 1420 -250 {lab=vdd}
N 1420 -170 1420 -150 {lab=ck}
N 1280 -30 1280 -50 {lab=ck}
N 1280 30 1280 50 {lab=n}
N 1280 170 1280 150 {lab=n}
N 1280 230 1280 250 {lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=t}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=sleep}
C {opin.sym} -200 -340 0 0 {name=p3 lab=x}
C {opin.sym} -200 -310 0 0 {name=p4 lab=y}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=ck_en}
C {opin.sym} -200 -190 0 0 {name=p8 lab=ck}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=Mpc
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1140 -150 0 1 {name=l34 lab=ck}
C {lab_pin.sym} 1100 -200 0 0 {name=l35 lab=u}
C {lab_pin.sym} 1140 -200 0 1 {name=l36 lab=vdd}
T {clock tap NAND, small so the
tap's own load grows little} 1080 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=Mpe
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -250 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l38 lab=ck}
C {lab_pin.sym} 1380 -200 0 0 {name=l39 lab=ck_en}
C {lab_pin.sym} 1420 -200 0 1 {name=l40 lab=vdd}
T {holds ck high while
no window runs} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mnc
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -50 0 1 {name=l41 lab=ck}
C {lab_pin.sym} 1280 50 0 1 {name=l42 lab=n}
C {lab_pin.sym} 1240 0 0 0 {name=l43 lab=u}
C {lab_pin.sym} 1280 0 0 1 {name=l44 lab=vss}
T {stacked pull-down, 1.5x
for the stack} 1320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=Mne
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 150 0 1 {name=l45 lab=n}
C {lab_pin.sym} 1280 250 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1240 200 0 0 {name=l47 lab=ck_en}
C {lab_pin.sym} 1280 200 0 1 {name=l48 lab=vss}
