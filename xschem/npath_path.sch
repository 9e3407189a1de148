v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -180 -30 -180 -50 {lab=in}
N -180 30 -180 50 {lab=a}
N 100 -30 100 -50 {lab=a}
N 100 30 100 50 {lab=b}
N 380 -30 380 -50 {lab=b}
N 380 30 380 50 {lab=vss}
N 660 -30 660 -50 {lab=b}
N 660 30 660 50 {lab=c}
N 940 -30 940 -50 {lab=c}
N 940 30 940 50 {lab=vss}
N 1240 -30 1240 -50 {lab=c}
N 1240 30 1240 50 {lab=out}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} 1380 -200 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=p}
C {iopin.sym} -400 -140 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=Msi
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -50 0 1 {name=l1 lab=in}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=p}
C {lab_pin.sym} -180 50 0 1 {name=l3 lab=a}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vss}
T {input switch, about 60 ohm on at tt,
small so the gate swings fully at ss} -240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1
w=12u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -50 0 1 {name=l5 lab=a}
C {lab_pin.sym} 100 50 0 1 {name=l6 lab=b}
T {R1, about 17 ohm, brings the
input path to about 75 ohm} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=C1
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X
}
C {lab_pin.sym} 380 -50 0 1 {name=l7 lab=b}
C {lab_pin.sym} 380 50 0 1 {name=l8 lab=vss}
T {C1, about 0.4 pF, first
pole of the ladder} 320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=R2
w=2u
l=1.55u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 660 -50 0 1 {name=l9 lab=b}
C {lab_pin.sym} 660 50 0 1 {name=l10 lab=c}
T {R2, about 230 ohm, scales the
second section up in impedance} 600 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 0 0 0 {name=C2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 940 -50 0 1 {name=l11 lab=c}
C {lab_pin.sym} 940 50 0 1 {name=l12 lab=vss}
T {C2, about 1 pF, holds the output
charge and sets the slow-corner rejection} 880 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Mso
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -50 0 1 {name=l13 lab=c}
C {lab_pin.sym} 1200 0 0 0 {name=l14 lab=p}
C {lab_pin.sym} 1240 50 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1240 0 0 1 {name=l16 lab=vss}
T {output switch, about 170 ohm,
a third of the input switch gate} 1160 80 0 0 0.2 0.2 {}
