v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ck}
C {opin.sym} -200 -370 0 0 {name=p2 lab=ckdiv}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vss}
T {input inverter and stage 1, a TSPC divider on ckb,
which is low while ck is held} 0 -150 0 0 0.3 0.3 {}
T {stage 1 keeper and clocks} 1100 -150 0 0 0.3 0.3 {}
T {stages 2 to 4, static master-slave flops, so that
no node floats at either clock level} 1650 -150 0 0 0.3 0.3 {}
T {output} 2750 4080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpi
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ck}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter, 1.8 um in two fingers: ckb's
edges set the highest clock at ss, 85 C} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=Mni
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 200 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 20 260 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 230 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 20 230 0 1 {name=l8 lab=vss}
T {1.2 um in two fingers, switches
near half swing with the PMOS} -40 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=Mp1a
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 490 0 1 {name=l10 lab=n1}
C {lab_pin.sym} -20 460 0 0 {name=l11 lab=qn}
C {lab_pin.sym} 20 460 0 1 {name=l12 lab=vdd}
T {input stack, 1.2 um each in two fingers:
a rises within the low phase at ff_cold} -40 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 690 0 0 {name=Mp1b
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 660 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 20 720 0 1 {name=l14 lab=a}
C {lab_pin.sym} -20 690 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 20 690 0 1 {name=l16 lab=vdd}
T {clocked half of the stack, next to a
so that n1 shares no charge with it} -40 735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=Mn1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 890 0 1 {name=l17 lab=a}
C {lab_pin.sym} 20 950 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 920 0 0 {name=l19 lab=qn}
C {lab_pin.sym} 20 920 0 1 {name=l20 lab=vss}
T {0.6 um in two fingers: a falls
on qn alone, off the clock edge} -40 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=Mp2
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1120 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 1180 0 1 {name=l22 lab=b}
C {lab_pin.sym} -20 1150 0 0 {name=l23 lab=ckb}
C {lab_pin.sym} 20 1150 0 1 {name=l24 lab=vdd}
T {precharge, 0.75 um:
b has the whole low phase} -40 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=Mn2a
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1350 0 1 {name=l25 lab=b}
C {lab_pin.sym} 20 1410 0 1 {name=l26 lab=n2}
C {lab_pin.sym} -20 1380 0 0 {name=l27 lab=a}
C {lab_pin.sym} 20 1380 0 1 {name=l28 lab=vss}
T {evaluation stack, 1.2 um each: b falls
early in the high phase against its
coupling to ckb} -40 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=Mn2b
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 -30 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 570 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 530 0 0 0 {name=l31 lab=ckb}
C {lab_pin.sym} 570 0 0 1 {name=l32 lab=vss}
T {clocked foot of the stack} 510 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 230 0 0 {name=Mp3
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 200 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 570 260 0 1 {name=l34 lab=qn}
C {lab_pin.sym} 530 230 0 0 {name=l35 lab=b}
C {lab_pin.sym} 570 230 0 1 {name=l36 lab=vdd}
T {1.8 um in two fingers: qn passes the output
inverter's threshold before b precharges} 510 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 460 0 0 {name=Mn3a
l=0.13u
w=0.9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 430 0 1 {name=l37 lab=qn}
C {lab_pin.sym} 570 490 0 1 {name=l38 lab=n3}
C {lab_pin.sym} 530 460 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 570 460 0 1 {name=l40 lab=vss}
T {clocked device next to qn, so that
n3 cannot pull qn down while ckb is low} 510 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 690 0 0 {name=Mn3b
l=0.13u
w=0.9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 660 0 1 {name=l41 lab=n3}
C {lab_pin.sym} 570 720 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 530 690 0 0 {name=l43 lab=b}
C {lab_pin.sym} 570 690 0 1 {name=l44 lab=vss}
T {0.9 um stack in two fingers:
qn falls within the high phase} 510 735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 920 0 0 {name=Mpk
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 890 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 570 950 0 1 {name=l46 lab=qn}
C {lab_pin.sym} 530 920 0 0 {name=l47 lab=o1}
C {lab_pin.sym} 570 920 0 1 {name=l48 lab=vdd}
T {keeper, 0.15 by 0.5 um: holds qn against
leakage while ckb is low, and loses
to the output stage} 510 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1150 0 0 {name=Mnk
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 1120 0 1 {name=l49 lab=qn}
C {lab_pin.sym} 570 1180 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 530 1150 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 570 1150 0 1 {name=l52 lab=vss}
T {keeper, as weak as its PMOS} 510 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mpo1
l=0.13u
w=1.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l54 lab=o1}
C {lab_pin.sym} 1080 0 0 0 {name=l55 lab=qn}
C {lab_pin.sym} 1120 0 0 1 {name=l56 lab=vdd}
T {1.5 um in two fingers: o1 falls before the
keeper can pull qn back, and drives o1b,
the keeper and stage 2's clock wire} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 230 0 0 {name=Mno1
l=0.13u
w=0.9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 200 0 1 {name=l57 lab=o1}
C {lab_pin.sym} 1120 260 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1080 230 0 0 {name=l59 lab=qn}
C {lab_pin.sym} 1120 230 0 1 {name=l60 lab=vss}
T {two thirds of the PMOS} 1060 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=Mpo1b
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 490 0 1 {name=l62 lab=o1b}
C {lab_pin.sym} 1080 460 0 0 {name=l63 lab=o1}
C {lab_pin.sym} 1120 460 0 1 {name=l64 lab=vdd}
T {complement clock for stage 2, 1.6 um in two
fingers: its edge follows o1 closely} 1060 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 690 0 0 {name=Mno1b
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 660 0 1 {name=l65 lab=o1b}
C {lab_pin.sym} 1120 720 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1080 690 0 0 {name=l67 lab=o1}
C {lab_pin.sym} 1120 690 0 1 {name=l68 lab=vss}
T {two thirds of the PMOS} 1060 735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 0 0 0 {name=Mn2m
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -30 0 1 {name=l81 lab=x2m}
C {lab_pin.sym} 1670 30 0 1 {name=l82 lab=f2s}
C {lab_pin.sym} 1630 0 0 0 {name=l83 lab=o1b}
C {lab_pin.sym} 1670 0 0 1 {name=l84 lab=vss}
T {master pass gate, 0.6 um:
stage 2 toggles at 3 GHz at ff_cold
into the next stage's clock wire} 1610 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 230 0 0 {name=Mp2m
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 200 0 1 {name=l85 lab=f2s}
C {lab_pin.sym} 1670 260 0 1 {name=l86 lab=x2m}
C {lab_pin.sym} 1630 230 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 1670 230 0 1 {name=l88 lab=vdd}
T {PMOS half, the same width} 1610 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 460 0 0 {name=Mp2mi
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 430 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1670 490 0 1 {name=l90 lab=y2m}
C {lab_pin.sym} 1630 460 0 0 {name=l91 lab=x2m}
C {lab_pin.sym} 1670 460 0 1 {name=l92 lab=vdd}
T {latch inverter, 0.8 um:
drives the slave's pass gate} 1610 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 690 0 0 {name=Mn2mi
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 660 0 1 {name=l93 lab=y2m}
C {lab_pin.sym} 1670 720 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1630 690 0 0 {name=l95 lab=x2m}
C {lab_pin.sym} 1670 690 0 1 {name=l96 lab=vss}
T {0.6 um NMOS, stronger per um} 1610 735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 920 0 0 {name=Mp2mf
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 890 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1670 950 0 1 {name=l98 lab=f2m}
C {lab_pin.sym} 1630 920 0 0 {name=l99 lab=y2m}
C {lab_pin.sym} 1670 920 0 1 {name=l100 lab=vdd}
T {feedback, 0.4 um:
only holds x} 1610 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1150 0 0 {name=Mn2mf
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 1120 0 1 {name=l101 lab=f2m}
C {lab_pin.sym} 1670 1180 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1630 1150 0 0 {name=l103 lab=y2m}
C {lab_pin.sym} 1670 1150 0 1 {name=l104 lab=vss}
T {as small as its PMOS} 1610 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1380 0 0 {name=Mn2mh
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 1350 0 1 {name=l105 lab=x2m}
C {lab_pin.sym} 1670 1410 0 1 {name=l106 lab=f2m}
C {lab_pin.sym} 1630 1380 0 0 {name=l107 lab=o1}
C {lab_pin.sym} 1670 1380 0 1 {name=l108 lab=vss}
T {hold gate, 0.4 um:
carries only the held level} 1610 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1610 0 0 {name=Mp2mh
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 1580 0 1 {name=l109 lab=f2m}
C {lab_pin.sym} 1670 1640 0 1 {name=l110 lab=x2m}
C {lab_pin.sym} 1630 1610 0 0 {name=l111 lab=o1b}
C {lab_pin.sym} 1670 1610 0 1 {name=l112 lab=vdd}
T {PMOS half, the same} 1610 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1840 0 0 {name=Mn2s
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 1810 0 1 {name=l113 lab=x2s}
C {lab_pin.sym} 1670 1870 0 1 {name=l114 lab=y2m}
C {lab_pin.sym} 1630 1840 0 0 {name=l115 lab=o1}
C {lab_pin.sym} 1670 1840 0 1 {name=l116 lab=vss}
T {slave pass gate, 0.6 um} 1610 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 2070 0 0 {name=Mp2s
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 2040 0 1 {name=l117 lab=y2m}
C {lab_pin.sym} 1670 2100 0 1 {name=l118 lab=x2s}
C {lab_pin.sym} 1630 2070 0 0 {name=l119 lab=o1b}
C {lab_pin.sym} 1670 2070 0 1 {name=l120 lab=vdd}
T {PMOS half, the same width} 1610 2115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 2300 0 0 {name=Mp2si
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 2270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1670 2330 0 1 {name=l122 lab=y2s}
C {lab_pin.sym} 1630 2300 0 0 {name=l123 lab=x2s}
C {lab_pin.sym} 1670 2300 0 1 {name=l124 lab=vdd}
T {latch inverter, 0.8 um:
y is the next stage's clock} 1610 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 2530 0 0 {name=Mn2si
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 2500 0 1 {name=l125 lab=y2s}
C {lab_pin.sym} 1670 2560 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1630 2530 0 0 {name=l127 lab=x2s}
C {lab_pin.sym} 1670 2530 0 1 {name=l128 lab=vss}
T {0.6 um NMOS, stronger per um} 1610 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 2760 0 0 {name=Mp2sf
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 2730 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1670 2790 0 1 {name=l130 lab=f2s}
C {lab_pin.sym} 1630 2760 0 0 {name=l131 lab=y2s}
C {lab_pin.sym} 1670 2760 0 1 {name=l132 lab=vdd}
T {feedback, 0.8 um: also this stage's
input and the next complement clock} 1610 2805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 2990 0 0 {name=Mn2sf
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 2960 0 1 {name=l133 lab=f2s}
C {lab_pin.sym} 1670 3020 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1630 2990 0 0 {name=l135 lab=y2s}
C {lab_pin.sym} 1670 2990 0 1 {name=l136 lab=vss}
T {0.6 um NMOS, stronger per um} 1610 3035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 3220 0 0 {name=Mn2sh
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 3190 0 1 {name=l137 lab=x2s}
C {lab_pin.sym} 1670 3250 0 1 {name=l138 lab=f2s}
C {lab_pin.sym} 1630 3220 0 0 {name=l139 lab=o1b}
C {lab_pin.sym} 1670 3220 0 1 {name=l140 lab=vss}
T {hold gate, 0.4 um:
carries only the held level} 1610 3265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 3450 0 0 {name=Mp2sh
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 3420 0 1 {name=l141 lab=f2s}
C {lab_pin.sym} 1670 3480 0 1 {name=l142 lab=x2s}
C {lab_pin.sym} 1630 3450 0 0 {name=l143 lab=o1}
C {lab_pin.sym} 1670 3450 0 1 {name=l144 lab=vdd}
T {PMOS half, the same} 1610 3495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Mn3m
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 1 {name=l149 lab=x3m}
C {lab_pin.sym} 2220 30 0 1 {name=l150 lab=f3s}
C {lab_pin.sym} 2180 0 0 0 {name=l151 lab=f2s}
C {lab_pin.sym} 2220 0 0 1 {name=l152 lab=vss}
T {master pass gate, 0.45 um:
stage 2 toggles at 3 GHz at ff_cold
into the next stage's clock wire} 2160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 230 0 0 {name=Mp3m
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 200 0 1 {name=l153 lab=f3s}
C {lab_pin.sym} 2220 260 0 1 {name=l154 lab=x3m}
C {lab_pin.sym} 2180 230 0 0 {name=l155 lab=y2s}
C {lab_pin.sym} 2220 230 0 1 {name=l156 lab=vdd}
T {PMOS half, the same width} 2160 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 460 0 0 {name=Mp3mi
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 430 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2220 490 0 1 {name=l158 lab=y3m}
C {lab_pin.sym} 2180 460 0 0 {name=l159 lab=x3m}
C {lab_pin.sym} 2220 460 0 1 {name=l160 lab=vdd}
T {latch inverter, 0.6 um:
drives the slave's pass gate} 2160 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 690 0 0 {name=Mn3mi
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 660 0 1 {name=l161 lab=y3m}
C {lab_pin.sym} 2220 720 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 2180 690 0 0 {name=l163 lab=x3m}
C {lab_pin.sym} 2220 690 0 1 {name=l164 lab=vss}
T {0.45 um NMOS, stronger per um} 2160 735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 920 0 0 {name=Mp3mf
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 890 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2220 950 0 1 {name=l166 lab=f3m}
C {lab_pin.sym} 2180 920 0 0 {name=l167 lab=y3m}
C {lab_pin.sym} 2220 920 0 1 {name=l168 lab=vdd}
T {feedback, 0.3 um:
only holds x} 2160 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1150 0 0 {name=Mn3mf
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 1120 0 1 {name=l169 lab=f3m}
C {lab_pin.sym} 2220 1180 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2180 1150 0 0 {name=l171 lab=y3m}
C {lab_pin.sym} 2220 1150 0 1 {name=l172 lab=vss}
T {as small as its PMOS} 2160 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1380 0 0 {name=Mn3mh
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 1350 0 1 {name=l173 lab=x3m}
C {lab_pin.sym} 2220 1410 0 1 {name=l174 lab=f3m}
C {lab_pin.sym} 2180 1380 0 0 {name=l175 lab=y2s}
C {lab_pin.sym} 2220 1380 0 1 {name=l176 lab=vss}
T {hold gate, 0.3 um:
carries only the held level} 2160 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1610 0 0 {name=Mp3mh
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 1580 0 1 {name=l177 lab=f3m}
C {lab_pin.sym} 2220 1640 0 1 {name=l178 lab=x3m}
C {lab_pin.sym} 2180 1610 0 0 {name=l179 lab=f2s}
C {lab_pin.sym} 2220 1610 0 1 {name=l180 lab=vdd}
T {PMOS half, the same} 2160 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1840 0 0 {name=Mn3s
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 1810 0 1 {name=l181 lab=x3s}
C {lab_pin.sym} 2220 1870 0 1 {name=l182 lab=y3m}
C {lab_pin.sym} 2180 1840 0 0 {name=l183 lab=y2s}
C {lab_pin.sym} 2220 1840 0 1 {name=l184 lab=vss}
T {slave pass gate, 0.45 um} 2160 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2070 0 0 {name=Mp3s
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2040 0 1 {name=l185 lab=y3m}
C {lab_pin.sym} 2220 2100 0 1 {name=l186 lab=x3s}
C {lab_pin.sym} 2180 2070 0 0 {name=l187 lab=f2s}
C {lab_pin.sym} 2220 2070 0 1 {name=l188 lab=vdd}
T {PMOS half, the same width} 2160 2115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2300 0 0 {name=Mp3si
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2270 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2220 2330 0 1 {name=l190 lab=y3s}
C {lab_pin.sym} 2180 2300 0 0 {name=l191 lab=x3s}
C {lab_pin.sym} 2220 2300 0 1 {name=l192 lab=vdd}
T {latch inverter, 0.6 um:
y is the next stage's clock} 2160 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2530 0 0 {name=Mn3si
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2500 0 1 {name=l193 lab=y3s}
C {lab_pin.sym} 2220 2560 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 2180 2530 0 0 {name=l195 lab=x3s}
C {lab_pin.sym} 2220 2530 0 1 {name=l196 lab=vss}
T {0.45 um NMOS, stronger per um} 2160 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2760 0 0 {name=Mp3sf
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2730 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 2220 2790 0 1 {name=l198 lab=f3s}
C {lab_pin.sym} 2180 2760 0 0 {name=l199 lab=y3s}
C {lab_pin.sym} 2220 2760 0 1 {name=l200 lab=vdd}
T {feedback, 0.6 um: also this stage's
input and the next complement clock} 2160 2805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2990 0 0 {name=Mn3sf
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2960 0 1 {name=l201 lab=f3s}
C {lab_pin.sym} 2220 3020 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 2180 2990 0 0 {name=l203 lab=y3s}
C {lab_pin.sym} 2220 2990 0 1 {name=l204 lab=vss}
T {0.45 um NMOS, stronger per um} 2160 3035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3220 0 0 {name=Mn3sh
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 3190 0 1 {name=l205 lab=x3s}
C {lab_pin.sym} 2220 3250 0 1 {name=l206 lab=f3s}
C {lab_pin.sym} 2180 3220 0 0 {name=l207 lab=f2s}
C {lab_pin.sym} 2220 3220 0 1 {name=l208 lab=vss}
T {hold gate, 0.3 um:
carries only the held level} 2160 3265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3450 0 0 {name=Mp3sh
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 3420 0 1 {name=l209 lab=f3s}
C {lab_pin.sym} 2220 3480 0 1 {name=l210 lab=x3s}
C {lab_pin.sym} 2180 3450 0 0 {name=l211 lab=y2s}
C {lab_pin.sym} 2220 3450 0 1 {name=l212 lab=vdd}
T {PMOS half, the same} 2160 3495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=Mn4m
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 -30 0 1 {name=l217 lab=x4m}
C {lab_pin.sym} 2770 30 0 1 {name=l218 lab=f4s}
C {lab_pin.sym} 2730 0 0 0 {name=l219 lab=f3s}
C {lab_pin.sym} 2770 0 0 1 {name=l220 lab=vss}
T {master pass gate, 0.3 um:
stage 2 toggles at 2.9 GHz at ff_cold} 2710 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 230 0 0 {name=Mp4m
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 200 0 1 {name=l221 lab=f4s}
C {lab_pin.sym} 2770 260 0 1 {name=l222 lab=x4m}
C {lab_pin.sym} 2730 230 0 0 {name=l223 lab=y3s}
C {lab_pin.sym} 2770 230 0 1 {name=l224 lab=vdd}
T {PMOS half, the same width} 2710 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 460 0 0 {name=Mp4mi
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 430 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2770 490 0 1 {name=l226 lab=y4m}
C {lab_pin.sym} 2730 460 0 0 {name=l227 lab=x4m}
C {lab_pin.sym} 2770 460 0 1 {name=l228 lab=vdd}
T {latch inverter, 0.4 um:
drives the slave's pass gate} 2710 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 690 0 0 {name=Mn4mi
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 660 0 1 {name=l229 lab=y4m}
C {lab_pin.sym} 2770 720 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2730 690 0 0 {name=l231 lab=x4m}
C {lab_pin.sym} 2770 690 0 1 {name=l232 lab=vss}
T {0.3 um NMOS, stronger per um} 2710 735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 920 0 0 {name=Mp4mf
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 890 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2770 950 0 1 {name=l234 lab=f4m}
C {lab_pin.sym} 2730 920 0 0 {name=l235 lab=y4m}
C {lab_pin.sym} 2770 920 0 1 {name=l236 lab=vdd}
T {feedback, 0.2 um:
only holds x} 2710 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1150 0 0 {name=Mn4mf
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 1120 0 1 {name=l237 lab=f4m}
C {lab_pin.sym} 2770 1180 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 2730 1150 0 0 {name=l239 lab=y4m}
C {lab_pin.sym} 2770 1150 0 1 {name=l240 lab=vss}
T {as small as its PMOS} 2710 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1380 0 0 {name=Mn4mh
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 1350 0 1 {name=l241 lab=x4m}
C {lab_pin.sym} 2770 1410 0 1 {name=l242 lab=f4m}
C {lab_pin.sym} 2730 1380 0 0 {name=l243 lab=y3s}
C {lab_pin.sym} 2770 1380 0 1 {name=l244 lab=vss}
T {hold gate, 0.2 um:
carries only the held level} 2710 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1610 0 0 {name=Mp4mh
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 1580 0 1 {name=l245 lab=f4m}
C {lab_pin.sym} 2770 1640 0 1 {name=l246 lab=x4m}
C {lab_pin.sym} 2730 1610 0 0 {name=l247 lab=f3s}
C {lab_pin.sym} 2770 1610 0 1 {name=l248 lab=vdd}
T {PMOS half, the same} 2710 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1840 0 0 {name=Mn4s
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 1810 0 1 {name=l249 lab=x4s}
C {lab_pin.sym} 2770 1870 0 1 {name=l250 lab=y4m}
C {lab_pin.sym} 2730 1840 0 0 {name=l251 lab=y3s}
C {lab_pin.sym} 2770 1840 0 1 {name=l252 lab=vss}
T {slave pass gate, 0.3 um} 2710 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 2070 0 0 {name=Mp4s
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 2040 0 1 {name=l253 lab=y4m}
C {lab_pin.sym} 2770 2100 0 1 {name=l254 lab=x4s}
C {lab_pin.sym} 2730 2070 0 0 {name=l255 lab=f3s}
C {lab_pin.sym} 2770 2070 0 1 {name=l256 lab=vdd}
T {PMOS half, the same width} 2710 2115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 2300 0 0 {name=Mp4si
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 2270 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2770 2330 0 1 {name=l258 lab=y4s}
C {lab_pin.sym} 2730 2300 0 0 {name=l259 lab=x4s}
C {lab_pin.sym} 2770 2300 0 1 {name=l260 lab=vdd}
T {latch inverter, 0.4 um:
y is the next stage's clock} 2710 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 2530 0 0 {name=Mn4si
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 2500 0 1 {name=l261 lab=y4s}
C {lab_pin.sym} 2770 2560 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2730 2530 0 0 {name=l263 lab=x4s}
C {lab_pin.sym} 2770 2530 0 1 {name=l264 lab=vss}
T {0.3 um NMOS, stronger per um} 2710 2575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 2760 0 0 {name=Mp4sf
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 2730 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2770 2790 0 1 {name=l266 lab=f4s}
C {lab_pin.sym} 2730 2760 0 0 {name=l267 lab=y4s}
C {lab_pin.sym} 2770 2760 0 1 {name=l268 lab=vdd}
T {feedback, 0.4 um: also this stage's
input and the next complement clock} 2710 2805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 2990 0 0 {name=Mn4sf
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 2960 0 1 {name=l269 lab=f4s}
C {lab_pin.sym} 2770 3020 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 2730 2990 0 0 {name=l271 lab=y4s}
C {lab_pin.sym} 2770 2990 0 1 {name=l272 lab=vss}
T {0.3 um NMOS, stronger per um} 2710 3035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 3220 0 0 {name=Mn4sh
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 3190 0 1 {name=l273 lab=x4s}
C {lab_pin.sym} 2770 3250 0 1 {name=l274 lab=f4s}
C {lab_pin.sym} 2730 3220 0 0 {name=l275 lab=f3s}
C {lab_pin.sym} 2770 3220 0 1 {name=l276 lab=vss}
T {hold gate, 0.2 um:
carries only the held level} 2710 3265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 3450 0 0 {name=Mp4sh
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 3420 0 1 {name=l277 lab=f4s}
C {lab_pin.sym} 2770 3480 0 1 {name=l278 lab=x4s}
C {lab_pin.sym} 2730 3450 0 0 {name=l279 lab=y3s}
C {lab_pin.sym} 2770 3450 0 1 {name=l280 lab=vdd}
T {PMOS half, the same} 2710 3495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 4140 0 0 {name=Mpoa
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 4110 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2770 4170 0 1 {name=l286 lab=ob}
C {lab_pin.sym} 2730 4140 0 0 {name=l287 lab=y4s}
C {lab_pin.sym} 2770 4140 0 1 {name=l288 lab=vdd}
T {predriver, a fan-out
of about four} 2710 4185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 4370 0 0 {name=Mnoa
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 4340 0 1 {name=l289 lab=ob}
C {lab_pin.sym} 2770 4400 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 2730 4370 0 0 {name=l291 lab=y4s}
C {lab_pin.sym} 2770 4370 0 1 {name=l292 lab=vss}
T {two thirds of the PMOS} 2710 4415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 4600 0 0 {name=Mpout
l=0.13u
w=2.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 4570 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 2770 4630 0 1 {name=l294 lab=ckdiv}
C {lab_pin.sym} 2730 4600 0 0 {name=l295 lab=ob}
C {lab_pin.sym} 2770 4600 0 1 {name=l296 lab=vdd}
T {ckdiv driver, about a kit inv_2:
20 fF of route and a buf_2; four fingers
keep it as low as the other PMOS} 2710 4645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 4830 0 0 {name=Mnout
l=0.13u
w=1.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 4800 0 1 {name=l297 lab=ckdiv}
C {lab_pin.sym} 2770 4860 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 2730 4830 0 0 {name=l299 lab=ob}
C {lab_pin.sym} 2770 4830 0 1 {name=l300 lab=vss}
T {two thirds of the PMOS,
four fingers like it} 2710 4875 0 0 0.2 0.2 {}
