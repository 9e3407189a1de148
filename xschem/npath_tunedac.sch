v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=code0}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=code1}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=code3}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=code4}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=code5}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=en}
C {opin.sym} -300 -390 0 0 {name=p8 lab=tune}
C {iopin.sym} -300 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -330 0 0 {name=p10 lab=vss}
T {string} 0 -560 0 0 0.3 0.3 {}
N 40 -430 40 -450 {lab=vdd,t[62:1]}
N 40 -370 40 -350 {lab=t[62:0]}
C {sg13g2_pr/rppd.sym} 40 -400 0 0 {name=Ru[62:0]
w=4u
l=0.55u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 -450 0 1 {name=l1 lab=vdd,t[62:1]}
C {lab_pin.sym} 40 -350 0 1 {name=l2 lab=t[62:0]}
T {63 units of about 53 ohm between taps,
short and wide so contacts match} -20 -330 0 0 0.2 0.2 {}
N 40 -130 40 -150 {lab=t[0],b[2:0]}
N 40 -70 40 -50 {lab=b[2:0],foot}
C {sg13g2_pr/rppd.sym} 40 -100 0 0 {name=Rb[3:0]
w=4u
l=15.30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 -150 0 1 {name=l3 lab=t[0],b[2:0]}
C {lab_pin.sym} 40 -50 0 1 {name=l4 lab=b[2:0],foot}
T {bottom leg, four segments of 19 units,
puts code 0 near 0.55 vdd} -20 -30 0 0 0.2 0.2 {}
N 40 170 40 150 {lab=foot}
N 40 230 40 250 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 200 0 0 {name=Men
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 150 0 1 {name=l5 lab=foot}
C {lab_pin.sym} 40 250 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 0 200 0 0 {name=l7 lab=en}
C {lab_pin.sym} 40 200 0 1 {name=l8 lab=vss}
T {string off while en is low,
about 2 units on, counted in the leg} -20 270 0 0 0.2 0.2 {}
T {hold} 500 -560 0 0 0.3 0.3 {}
N 540 -430 540 -450 {lab=vdd}
N 540 -370 540 -350 {lab=tune}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=Mhold
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -350 0 1 {name=l10 lab=tune}
C {lab_pin.sym} 500 -400 0 0 {name=l11 lab=en}
C {lab_pin.sym} 540 -400 0 1 {name=l12 lab=vdd}
T {holds tune at vdd while en is low,
small to keep its drain off tune} 480 -330 0 0 0.2 0.2 {}
T {code inverters} 500 -160 0 0 0.3 0.3 {}
N 540 -30 540 -50 {lab=vdd}
N 540 30 540 50 {lab=code5_n,code4_n,code3_n,code2_n,code1_n,code0_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mip[5:0]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -50 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 540 50 0 1 {name=l14 lab=code5_n,code4_n,code3_n,code2_n,code1_n,code0_n}
C {lab_pin.sym} 500 0 0 0 {name=l15 lab=code5,code4,code3,code2,code1,code0}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=vdd}
T {each drives half of its level's gates,
the flop the other half} 480 70 0 0 0.2 0.2 {}
N 540 170 540 150 {lab=code5_n,code4_n,code3_n,code2_n,code1_n,code0_n}
N 540 230 540 250 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Min[5:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 150 0 1 {name=l17 lab=code5_n,code4_n,code3_n,code2_n,code1_n,code0_n}
C {lab_pin.sym} 540 250 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l19 lab=code5,code4,code3,code2,code1,code0}
C {lab_pin.sym} 540 200 0 1 {name=l20 lab=vss}
T {switch tree, code0 next to the string} 1000 -560 0 0 0.3 0.3 {}
T {PMOS alone, since every node sits between 0.55 vdd and vdd where an NMOS is off} 1000 -530 0 0 0.2 0.2 {}
N 1040 -430 1040 -450 {lab=t[62:0:2]}
N 1040 -370 1040 -350 {lab=n1[31:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -400 0 0 {name=Ml0[31:0]
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -450 0 1 {name=l21 lab=t[62:0:2]}
C {lab_pin.sym} 1040 -350 0 1 {name=l22 lab=n1[31:0]}
C {lab_pin.sym} 1000 -400 0 0 {name=l23 lab=code0}
C {lab_pin.sym} 1040 -400 0 1 {name=l24 lab=vdd}
T {64 switches on the taps, narrow
to keep their junctions off the string} 980 -330 0 0 0.2 0.2 {}
N 1040 -130 1040 -150 {lab=vdd,t[61:1:2]}
N 1040 -70 1040 -50 {lab=n1[31:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -100 0 0 {name=Mh0[31:0]
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -150 0 1 {name=l25 lab=vdd,t[61:1:2]}
C {lab_pin.sym} 1040 -50 0 1 {name=l26 lab=n1[31:0]}
C {lab_pin.sym} 1000 -100 0 0 {name=l27 lab=code0_n}
C {lab_pin.sym} 1040 -100 0 1 {name=l28 lab=vdd}
N 1340 -430 1340 -450 {lab=n1[30:0:2]}
N 1340 -370 1340 -350 {lab=n2[15:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -400 0 0 {name=Ml1[15:0]
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -450 0 1 {name=l29 lab=n1[30:0:2]}
C {lab_pin.sym} 1340 -350 0 1 {name=l30 lab=n2[15:0]}
C {lab_pin.sym} 1300 -400 0 0 {name=l31 lab=code1}
C {lab_pin.sym} 1340 -400 0 1 {name=l32 lab=vdd}
N 1340 -130 1340 -150 {lab=n1[31:1:2]}
N 1340 -70 1340 -50 {lab=n2[15:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -100 0 0 {name=Mh1[15:0]
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -150 0 1 {name=l33 lab=n1[31:1:2]}
C {lab_pin.sym} 1340 -50 0 1 {name=l34 lab=n2[15:0]}
C {lab_pin.sym} 1300 -100 0 0 {name=l35 lab=code1_n}
C {lab_pin.sym} 1340 -100 0 1 {name=l36 lab=vdd}
N 1640 -430 1640 -450 {lab=n2[14:0:2]}
N 1640 -370 1640 -350 {lab=n3[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -400 0 0 {name=Ml2[7:0]
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -450 0 1 {name=l37 lab=n2[14:0:2]}
C {lab_pin.sym} 1640 -350 0 1 {name=l38 lab=n3[7:0]}
C {lab_pin.sym} 1600 -400 0 0 {name=l39 lab=code2}
C {lab_pin.sym} 1640 -400 0 1 {name=l40 lab=vdd}
N 1640 -130 1640 -150 {lab=n2[15:1:2]}
N 1640 -70 1640 -50 {lab=n3[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -100 0 0 {name=Mh2[7:0]
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -150 0 1 {name=l41 lab=n2[15:1:2]}
C {lab_pin.sym} 1640 -50 0 1 {name=l42 lab=n3[7:0]}
C {lab_pin.sym} 1600 -100 0 0 {name=l43 lab=code2_n}
C {lab_pin.sym} 1640 -100 0 1 {name=l44 lab=vdd}
N 1940 -430 1940 -450 {lab=n3[6:0:2]}
N 1940 -370 1940 -350 {lab=n4[3:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -400 0 0 {name=Ml3[3:0]
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -450 0 1 {name=l45 lab=n3[6:0:2]}
C {lab_pin.sym} 1940 -350 0 1 {name=l46 lab=n4[3:0]}
C {lab_pin.sym} 1900 -400 0 0 {name=l47 lab=code3}
C {lab_pin.sym} 1940 -400 0 1 {name=l48 lab=vdd}
N 1940 -130 1940 -150 {lab=n3[7:1:2]}
N 1940 -70 1940 -50 {lab=n4[3:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -100 0 0 {name=Mh3[3:0]
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -150 0 1 {name=l49 lab=n3[7:1:2]}
C {lab_pin.sym} 1940 -50 0 1 {name=l50 lab=n4[3:0]}
C {lab_pin.sym} 1900 -100 0 0 {name=l51 lab=code3_n}
C {lab_pin.sym} 1940 -100 0 1 {name=l52 lab=vdd}
N 2240 -430 2240 -450 {lab=n4[2:0:2]}
N 2240 -370 2240 -350 {lab=n5[1:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -400 0 0 {name=Ml4[1:0]
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2240 -450 0 1 {name=l53 lab=n4[2:0:2]}
C {lab_pin.sym} 2240 -350 0 1 {name=l54 lab=n5[1:0]}
C {lab_pin.sym} 2200 -400 0 0 {name=l55 lab=code4}
C {lab_pin.sym} 2240 -400 0 1 {name=l56 lab=vdd}
T {wider toward tune, where fewer
switches carry the ring's 0.3 pF} 2180 -330 0 0 0.2 0.2 {}
N 2240 -130 2240 -150 {lab=n4[3:1:2]}
N 2240 -70 2240 -50 {lab=n5[1:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -100 0 0 {name=Mh4[1:0]
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2240 -150 0 1 {name=l57 lab=n4[3:1:2]}
C {lab_pin.sym} 2240 -50 0 1 {name=l58 lab=n5[1:0]}
C {lab_pin.sym} 2200 -100 0 0 {name=l59 lab=code4_n}
C {lab_pin.sym} 2240 -100 0 1 {name=l60 lab=vdd}
N 2540 -430 2540 -450 {lab=n5[0]}
N 2540 -370 2540 -350 {lab=tune}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -400 0 0 {name=Ml5
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2540 -450 0 1 {name=l61 lab=n5[0]}
C {lab_pin.sym} 2540 -350 0 1 {name=l62 lab=tune}
C {lab_pin.sym} 2500 -400 0 0 {name=l63 lab=code5}
C {lab_pin.sym} 2540 -400 0 1 {name=l64 lab=vdd}
T {the two switches on tune} 2480 -330 0 0 0.2 0.2 {}
N 2540 -130 2540 -150 {lab=n5[1]}
N 2540 -70 2540 -50 {lab=tune}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -100 0 0 {name=Mh5
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2540 -150 0 1 {name=l65 lab=n5[1]}
C {lab_pin.sym} 2540 -50 0 1 {name=l66 lab=tune}
C {lab_pin.sym} 2500 -100 0 0 {name=l67 lab=code5_n}
C {lab_pin.sym} 2540 -100 0 1 {name=l68 lab=vdd}
T {level k: a low switch on when code k is 0, a high one on when it is 1} 1000 100 0 0 0.2 0.2 {}
