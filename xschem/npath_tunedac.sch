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
w=5u
l=0.55u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 -450 0 1 {name=l1 lab=vdd,t[62:1]}
C {lab_pin.sym} 40 -350 0 1 {name=l2 lab=t[62:0]}
T {63 units of about 42 ohm between taps, short and wide so
contacts match, 5 um for the start within 0.25 mW at tt} -20 -330 0 0 0.2 0.2 {}
N 40 -130 40 -150 {lab=t[0],b[2:0]}
N 40 -70 40 -50 {lab=b[2:0],foot}
C {sg13g2_pr/rppd.sym} 40 -100 0 0 {name=Rb[3:0]
w=5u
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
w=12.5u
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
T {complements for the decoders} 480 70 0 0 0.2 0.2 {}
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
T {switch matrix, two switches from any tap to tune} 1000 -560 0 0 0.3 0.3 {}
T {PMOS alone, since every node sits between 0.55 vdd and vdd where an NMOS is off} 1000 -530 0 0 0.2 0.2 {}
N 1040 -430 1040 -450 {lab=vdd,t[62],t[61],t[60],t[59],t[58],t[57],t[56],t[55],t[54],t[53],t[52],t[51],t[50],t[49],t[48],t[47],t[46],t[45],t[44],t[43],t[42],t[41],t[40],t[39],t[38],t[37],t[36],t[35],t[34],t[33],t[32],t[31],t[30],t[29],t[28],t[27],t[26],t[25],t[24],t[23],t[22],t[21],t[20],t[19],t[18],t[17],t[16],t[15],t[14],t[13],t[12],t[11],t[10],t[9],t[8],t[7],t[6],t[5],t[4],t[3],t[2],t[1],t[0]}
N 1040 -370 1040 -350 {lab=row[7],row[7],row[7],row[7],row[7],row[7],row[7],row[7],row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[0],row[0],row[0],row[0],row[0],row[0],row[0],row[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -400 0 0 {name=Mtap[63:0]
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -450 0 1 {name=ld1 lab=vdd,t[62],t[61],t[60],t[59],t[58],t[57],t[56],t[55],t[54],t[53],t[52],t[51],t[50],t[49],t[48],t[47],t[46],t[45],t[44],t[43],t[42],t[41],t[40],t[39],t[38],t[37],t[36],t[35],t[34],t[33],t[32],t[31],t[30],t[29],t[28],t[27],t[26],t[25],t[24],t[23],t[22],t[21],t[20],t[19],t[18],t[17],t[16],t[15],t[14],t[13],t[12],t[11],t[10],t[9],t[8],t[7],t[6],t[5],t[4],t[3],t[2],t[1],t[0]}
C {lab_pin.sym} 1040 -350 0 1 {name=ld2 lab=row[7],row[7],row[7],row[7],row[7],row[7],row[7],row[7],row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[6],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[5],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[4],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[3],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[2],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[1],row[0],row[0],row[0],row[0],row[0],row[0],row[0],row[0]}
C {lab_pin.sym} 1000 -400 0 0 {name=ld3 lab=column_n[7],column_n[6],column_n[5],column_n[4],column_n[3],column_n[2],column_n[1],column_n[0],column_n[7],column_n[6],column_n[5],column_n[4],column_n[3],column_n[2],column_n[1],column_n[0],column_n[7],column_n[6],column_n[5],column_n[4],column_n[3],column_n[2],column_n[1],column_n[0],column_n[7],column_n[6],column_n[5],column_n[4],column_n[3],column_n[2],column_n[1],column_n[0],column_n[7],column_n[6],column_n[5],column_n[4],column_n[3],column_n[2],column_n[1],column_n[0],column_n[7],column_n[6],column_n[5],column_n[4],column_n[3],column_n[2],column_n[1],column_n[0],column_n[7],column_n[6],column_n[5],column_n[4],column_n[3],column_n[2],column_n[1],column_n[0],column_n[7],column_n[6],column_n[5],column_n[4],column_n[3],column_n[2],column_n[1],column_n[0]}
C {lab_pin.sym} 1040 -400 0 1 {name=ld4 lab=vdd}
T {64 tap switches, each row of eight taps onto its own line,
two fingers so the shared drain halves the line's junctions} 980 -330 0 0 0.2 0.2 {}
N 1440 -430 1440 -450 {lab=row[7:0]}
N 1440 -370 1440 -350 {lab=tune}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -400 0 0 {name=Mrow[7:0]
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -450 0 1 {name=ld5 lab=row[7:0]}
C {lab_pin.sym} 1440 -350 0 1 {name=ld6 lab=tune}
C {lab_pin.sym} 1400 -400 0 0 {name=ld7 lab=row_n[7:0]}
C {lab_pin.sym} 1440 -400 0 1 {name=ld8 lab=vdd}
T {eight row switches onto tune, sized for the ring's 0.3 pF,
since wider ones add drain junctions on tune} 1380 -330 0 0 0.2 0.2 {}
T {decoders, one NAND3 per line, low on the selected column or row} 1000 -160 0 0 0.3 0.3 {}
N 1040 -30 1040 -50 {lab=vdd}
N 1040 30 1040 50 {lab=column_n[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=Mcolp0[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -50 0 1 {name=ld9 lab=vdd}
C {lab_pin.sym} 1040 50 0 1 {name=ld10 lab=column_n[7:0]}
C {lab_pin.sym} 1000 0 0 0 {name=ld11 lab=code0,code0_n,code0,code0_n,code0,code0_n,code0,code0_n}
C {lab_pin.sym} 1040 0 0 1 {name=ld12 lab=vdd}
N 1040 170 1040 150 {lab=column_n[7:0]}
N 1040 230 1040 250 {lab=mcol_s1[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=Mcoln0[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 150 0 1 {name=ld13 lab=column_n[7:0]}
C {lab_pin.sym} 1040 250 0 1 {name=ld14 lab=mcol_s1[7:0]}
C {lab_pin.sym} 1000 200 0 0 {name=ld15 lab=code0,code0_n,code0,code0_n,code0,code0_n,code0,code0_n}
C {lab_pin.sym} 1040 200 0 1 {name=ld16 lab=vss}
N 1340 -30 1340 -50 {lab=vdd}
N 1340 30 1340 50 {lab=column_n[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=Mcolp1[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -50 0 1 {name=ld17 lab=vdd}
C {lab_pin.sym} 1340 50 0 1 {name=ld18 lab=column_n[7:0]}
C {lab_pin.sym} 1300 0 0 0 {name=ld19 lab=code1,code1,code1_n,code1_n,code1,code1,code1_n,code1_n}
C {lab_pin.sym} 1340 0 0 1 {name=ld20 lab=vdd}
N 1340 170 1340 150 {lab=mcol_s1[7:0]}
N 1340 230 1340 250 {lab=mcol_s2[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=Mcoln1[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 150 0 1 {name=ld21 lab=mcol_s1[7:0]}
C {lab_pin.sym} 1340 250 0 1 {name=ld22 lab=mcol_s2[7:0]}
C {lab_pin.sym} 1300 200 0 0 {name=ld23 lab=code1,code1,code1_n,code1_n,code1,code1,code1_n,code1_n}
C {lab_pin.sym} 1340 200 0 1 {name=ld24 lab=vss}
N 1640 -30 1640 -50 {lab=vdd}
N 1640 30 1640 50 {lab=column_n[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 0 0 0 {name=Mcolp2[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -50 0 1 {name=ld25 lab=vdd}
C {lab_pin.sym} 1640 50 0 1 {name=ld26 lab=column_n[7:0]}
C {lab_pin.sym} 1600 0 0 0 {name=ld27 lab=code2,code2,code2,code2,code2_n,code2_n,code2_n,code2_n}
C {lab_pin.sym} 1640 0 0 1 {name=ld28 lab=vdd}
N 1640 170 1640 150 {lab=mcol_s2[7:0]}
N 1640 230 1640 250 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 200 0 0 {name=Mcoln2[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 150 0 1 {name=ld29 lab=mcol_s2[7:0]}
C {lab_pin.sym} 1640 250 0 1 {name=ld30 lab=vss}
C {lab_pin.sym} 1600 200 0 0 {name=ld31 lab=code2,code2,code2,code2,code2_n,code2_n,code2_n,code2_n}
C {lab_pin.sym} 1640 200 0 1 {name=ld32 lab=vss}
N 2040 -30 2040 -50 {lab=vdd}
N 2040 30 2040 50 {lab=row_n[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=Mrowp0[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -50 0 1 {name=ld33 lab=vdd}
C {lab_pin.sym} 2040 50 0 1 {name=ld34 lab=row_n[7:0]}
C {lab_pin.sym} 2000 0 0 0 {name=ld35 lab=code3,code3_n,code3,code3_n,code3,code3_n,code3,code3_n}
C {lab_pin.sym} 2040 0 0 1 {name=ld36 lab=vdd}
N 2040 170 2040 150 {lab=row_n[7:0]}
N 2040 230 2040 250 {lab=mrow_s1[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=Mrown0[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 150 0 1 {name=ld37 lab=row_n[7:0]}
C {lab_pin.sym} 2040 250 0 1 {name=ld38 lab=mrow_s1[7:0]}
C {lab_pin.sym} 2000 200 0 0 {name=ld39 lab=code3,code3_n,code3,code3_n,code3,code3_n,code3,code3_n}
C {lab_pin.sym} 2040 200 0 1 {name=ld40 lab=vss}
N 2340 -30 2340 -50 {lab=vdd}
N 2340 30 2340 50 {lab=row_n[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 0 0 0 {name=Mrowp1[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2340 -50 0 1 {name=ld41 lab=vdd}
C {lab_pin.sym} 2340 50 0 1 {name=ld42 lab=row_n[7:0]}
C {lab_pin.sym} 2300 0 0 0 {name=ld43 lab=code4,code4,code4_n,code4_n,code4,code4,code4_n,code4_n}
C {lab_pin.sym} 2340 0 0 1 {name=ld44 lab=vdd}
N 2340 170 2340 150 {lab=mrow_s1[7:0]}
N 2340 230 2340 250 {lab=mrow_s2[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 200 0 0 {name=Mrown1[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2340 150 0 1 {name=ld45 lab=mrow_s1[7:0]}
C {lab_pin.sym} 2340 250 0 1 {name=ld46 lab=mrow_s2[7:0]}
C {lab_pin.sym} 2300 200 0 0 {name=ld47 lab=code4,code4,code4_n,code4_n,code4,code4,code4_n,code4_n}
C {lab_pin.sym} 2340 200 0 1 {name=ld48 lab=vss}
N 2640 -30 2640 -50 {lab=vdd}
N 2640 30 2640 50 {lab=row_n[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 0 0 0 {name=Mrowp2[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2640 -50 0 1 {name=ld49 lab=vdd}
C {lab_pin.sym} 2640 50 0 1 {name=ld50 lab=row_n[7:0]}
C {lab_pin.sym} 2600 0 0 0 {name=ld51 lab=code5,code5,code5,code5,code5_n,code5_n,code5_n,code5_n}
C {lab_pin.sym} 2640 0 0 1 {name=ld52 lab=vdd}
N 2640 170 2640 150 {lab=mrow_s2[7:0]}
N 2640 230 2640 250 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 200 0 0 {name=Mrown2[7:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2640 150 0 1 {name=ld53 lab=mrow_s2[7:0]}
C {lab_pin.sym} 2640 250 0 1 {name=ld54 lab=vss}
C {lab_pin.sym} 2600 200 0 0 {name=ld55 lab=code5,code5,code5,code5,code5_n,code5_n,code5_n,code5_n}
C {lab_pin.sym} 2640 200 0 1 {name=ld56 lab=vss}
T {minimum size: a line drives eight gates at most and changes once a window} 1000 300 0 0 0.2 0.2 {}
