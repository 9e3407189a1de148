v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -250 {lab=vdd}
N 20 -170 20 -150 {lab=p1}
N 20 -30 20 -50 {lab=p1}
N 20 30 20 50 {lab=vss}
N 300 -230 300 -250 {lab=vdd}
N 300 -170 300 -150 {lab=p2}
N 300 -30 300 -50 {lab=p2}
N 300 30 300 50 {lab=vss}
N 580 -230 580 -250 {lab=vdd}
N 580 -170 580 -150 {lab=p3}
N 580 -30 580 -50 {lab=p3}
N 580 30 580 50 {lab=vss}
N 860 -230 860 -250 {lab=vdd}
N 860 -170 860 -150 {lab=p4}
N 860 -30 860 -50 {lab=p4}
N 860 30 860 50 {lab=vss}
N 1140 -230 1140 -250 {lab=vdd}
N 1140 -170 1140 -150 {lab=p5}
N 1140 -30 1140 -50 {lab=p5}
N 1140 30 1140 50 {lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=q1}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=q2}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=q3}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=q4}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=q5}
C {opin.sym} -200 -250 0 0 {name=p6 lab=p1}
C {opin.sym} -200 -220 0 0 {name=p7 lab=p2}
C {opin.sym} -200 -190 0 0 {name=p8 lab=p3}
C {opin.sym} -200 -160 0 0 {name=p9 lab=p4}
C {opin.sym} -200 -130 0 0 {name=p10 lab=p5}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 -70 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mp1
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=p1}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=q1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {full swing into the 25 fF
switch gates within the pulse} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=p1}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=q1}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {pulse end} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=Mp2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -150 0 1 {name=l10 lab=p2}
C {lab_pin.sym} 260 -200 0 0 {name=l11 lab=q2}
C {lab_pin.sym} 300 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=Mn2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -50 0 1 {name=l13 lab=p2}
C {lab_pin.sym} 300 50 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l15 lab=q2}
C {lab_pin.sym} 300 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=Mp3
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -250 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -150 0 1 {name=l18 lab=p3}
C {lab_pin.sym} 540 -200 0 0 {name=l19 lab=q3}
C {lab_pin.sym} 580 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mn3
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 1 {name=l21 lab=p3}
C {lab_pin.sym} 580 50 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l23 lab=q3}
C {lab_pin.sym} 580 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=Mp4
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 860 -150 0 1 {name=l26 lab=p4}
C {lab_pin.sym} 820 -200 0 0 {name=l27 lab=q4}
C {lab_pin.sym} 860 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mn4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -50 0 1 {name=l29 lab=p4}
C {lab_pin.sym} 860 50 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l31 lab=q4}
C {lab_pin.sym} 860 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=Mp5
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1140 -150 0 1 {name=l34 lab=p5}
C {lab_pin.sym} 1100 -200 0 0 {name=l35 lab=q5}
C {lab_pin.sym} 1140 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=Mn5
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -50 0 1 {name=l37 lab=p5}
C {lab_pin.sym} 1140 50 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l39 lab=q5}
C {lab_pin.sym} 1140 0 0 1 {name=l40 lab=vss}
