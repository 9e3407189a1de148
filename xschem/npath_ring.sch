v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=vdd}
N 20 -170 20 -150 {lab=t1}
N 260 -230 260 -250 {lab=vdd}
N 260 -170 260 -150 {lab=t1}
N 140 -30 140 -50 {lab=t1}
N 140 30 140 50 {lab=m1}
N 140 170 140 150 {lab=m1}
N 140 230 140 250 {lab=vss}
N 540 -230 540 -250 {lab=vdd}
N 540 -170 540 -150 {lab=t2}
N 540 -30 540 -50 {lab=t2}
N 540 30 540 50 {lab=vss}
N 820 -230 820 -250 {lab=vdd}
N 820 -170 820 -150 {lab=t3}
N 820 -30 820 -50 {lab=t3}
N 820 30 820 50 {lab=vss}
N 1100 -230 1100 -250 {lab=vdd}
N 1100 -170 1100 -150 {lab=t4}
N 1100 -30 1100 -50 {lab=t4}
N 1100 30 1100 50 {lab=vss}
N 1380 -230 1380 -250 {lab=vdd}
N 1380 -170 1380 -150 {lab=t5}
N 1380 -30 1380 -50 {lab=t5}
N 1380 30 1380 50 {lab=vss}
N 1640 -130 1640 -150 {lab=tune}
N 1640 -70 1640 -50 {lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=en_ring}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=tune}
C {opin.sym} -200 -340 0 0 {name=p3 lab=t1}
C {opin.sym} -200 -310 0 0 {name=p4 lab=t2}
C {opin.sym} -200 -280 0 0 {name=p5 lab=t3}
C {opin.sym} -200 -250 0 0 {name=p6 lab=t4}
C {opin.sym} -200 -220 0 0 {name=p7 lab=t5}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=vss}
T {enable NAND} 20 -340 0 0 0.3 0.3 {}
T {inverter stages 2 to 5} 520 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mp1a
l=0.13u
w=10.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=t1}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=en_ring}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=tune}
T {NAND pull-up for enable} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=Mp1b
l=0.13u
w=10.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 260 -150 0 1 {name=l6 lab=t1}
C {lab_pin.sym} 220 -200 0 0 {name=l7 lab=t5}
C {lab_pin.sym} 260 -200 0 1 {name=l8 lab=tune}
T {NAND pull-up,
same as the inverters'} 200 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=Mn1a
l=0.13u
w=11.9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -50 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 140 50 0 1 {name=l10 lab=m1}
C {lab_pin.sym} 100 0 0 0 {name=l11 lab=t5}
C {lab_pin.sym} 140 0 0 1 {name=l12 lab=vss}
T {NAND stack, 1.75x the inverter
NMOS to match its delay} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=Mn1b
l=0.13u
w=11.9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 150 0 1 {name=l13 lab=m1}
C {lab_pin.sym} 140 250 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 100 200 0 0 {name=l15 lab=en_ring}
C {lab_pin.sym} 140 200 0 1 {name=l16 lab=vss}
T {NAND stack, enable at the bottom} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=Mp2
l=0.13u
w=10.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -250 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 -150 0 1 {name=l18 lab=t2}
C {lab_pin.sym} 500 -200 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 540 -200 0 1 {name=l20 lab=tune}
T {well on tune sets the pull-up,
width sets 3.5 GHz once drawn} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mn2
l=0.13u
w=6.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -50 0 1 {name=l21 lab=t2}
C {lab_pin.sym} 540 50 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=vss}
T {two fingers halve
the drain load} 480 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mp3
l=0.13u
w=10.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 820 -150 0 1 {name=l26 lab=t3}
C {lab_pin.sym} 780 -200 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=tune}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mn3
l=0.13u
w=6.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -50 0 1 {name=l29 lab=t3}
C {lab_pin.sym} 820 50 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=t2}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=Mp4
l=0.13u
w=10.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1100 -150 0 1 {name=l34 lab=t4}
C {lab_pin.sym} 1060 -200 0 0 {name=l35 lab=t3}
C {lab_pin.sym} 1100 -200 0 1 {name=l36 lab=tune}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mn4
l=0.13u
w=6.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -50 0 1 {name=l37 lab=t4}
C {lab_pin.sym} 1100 50 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l39 lab=t3}
C {lab_pin.sym} 1100 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -200 0 0 {name=Mp5
l=0.13u
w=10.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -250 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 -150 0 1 {name=l42 lab=t5}
C {lab_pin.sym} 1340 -200 0 0 {name=l43 lab=t4}
C {lab_pin.sym} 1380 -200 0 1 {name=l44 lab=tune}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=Mn5
l=0.13u
w=6.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -50 0 1 {name=l45 lab=t5}
C {lab_pin.sym} 1380 50 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l47 lab=t4}
C {lab_pin.sym} 1380 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1640 -100 0 0 {name=Ct
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1640 -150 0 1 {name=l49 lab=tune}
C {lab_pin.sym} 1640 -50 0 1 {name=l50 lab=vss}
T {about 150 fF, filters the tune
pin against ring kickback} 1600 -20 0 0 0.2 0.2 {}
