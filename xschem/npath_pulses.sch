v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=t1}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=t2}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=t3}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=t4}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=t5}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=sleep}
C {opin.sym} 700 -300 0 0 {name=p7 lab=q1}
C {opin.sym} 700 -270 0 0 {name=p8 lab=q2}
C {opin.sym} 700 -240 0 0 {name=p9 lab=q3}
C {opin.sym} 700 -210 0 0 {name=p10 lab=q4}
C {opin.sym} 700 -180 0 0 {name=p11 lab=q5}
C {ipin.sym} -400 -60 0 0 {name=p14 lab=ck_en}
C {opin.sym} 700 -150 0 0 {name=p15 lab=ck}
C {iopin.sym} -400 -120 0 1 {name=p12 lab=vdd}
C {iopin.sym} -400 -90 0 1 {name=p13 lab=vss}
T {one tap per ring node} -80 -160 0 0 0.3 0.3 {}
T {tap 1 gives ck; the other four clock NANDs
are dummies, so every tap carries the same load} -80 -240 0 0 0.3 0.3 {}
T {each gate takes one tap's start
and the next tap's stop} 320 -160 0 0 0.3 0.3 {}
C {npath_tap.sym} 0 0 0 0 {name=xb1}
C {lab_pin.sym} -80 0 0 0 {name=lc1 lab=ck_en}
C {lab_pin.sym} 80 0 0 1 {name=lk1 lab=ck}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=t1}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=sleep}
C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=y1}
C {lab_pin.sym} 0 -60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 0 60 0 1 {name=l6 lab=vss}
C {npath_tap.sym} 0 200 0 0 {name=xb2}
C {lab_pin.sym} -80 200 0 0 {name=lc2 lab=ck_en}
C {lab_pin.sym} 80 200 0 1 {name=lk2 lab=ckd2}
C {lab_pin.sym} -80 180 0 0 {name=l7 lab=t2}
C {lab_pin.sym} -80 220 0 0 {name=l8 lab=sleep}
C {lab_pin.sym} 80 180 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 80 220 0 1 {name=l10 lab=y2}
C {lab_pin.sym} 0 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 0 260 0 1 {name=l12 lab=vss}
C {npath_tap.sym} 0 400 0 0 {name=xb3}
C {lab_pin.sym} -80 400 0 0 {name=lc3 lab=ck_en}
C {lab_pin.sym} 80 400 0 1 {name=lk3 lab=ckd3}
C {lab_pin.sym} -80 380 0 0 {name=l13 lab=t3}
C {lab_pin.sym} -80 420 0 0 {name=l14 lab=sleep}
C {lab_pin.sym} 80 380 0 1 {name=l15 lab=x3}
C {lab_pin.sym} 80 420 0 1 {name=l16 lab=y3}
C {lab_pin.sym} 0 340 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 0 460 0 1 {name=l18 lab=vss}
C {npath_tap.sym} 0 600 0 0 {name=xb4}
C {lab_pin.sym} -80 600 0 0 {name=lc4 lab=ck_en}
C {lab_pin.sym} 80 600 0 1 {name=lk4 lab=ckd4}
C {lab_pin.sym} -80 580 0 0 {name=l19 lab=t4}
C {lab_pin.sym} -80 620 0 0 {name=l20 lab=sleep}
C {lab_pin.sym} 80 580 0 1 {name=l21 lab=x4}
C {lab_pin.sym} 80 620 0 1 {name=l22 lab=y4}
C {lab_pin.sym} 0 540 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 0 660 0 1 {name=l24 lab=vss}
C {npath_tap.sym} 0 800 0 0 {name=xb5}
C {lab_pin.sym} -80 800 0 0 {name=lc5 lab=ck_en}
C {lab_pin.sym} 80 800 0 1 {name=lk5 lab=ckd5}
C {lab_pin.sym} -80 780 0 0 {name=l25 lab=t5}
C {lab_pin.sym} -80 820 0 0 {name=l26 lab=sleep}
C {lab_pin.sym} 80 780 0 1 {name=l27 lab=x5}
C {lab_pin.sym} 80 820 0 1 {name=l28 lab=y5}
C {lab_pin.sym} 0 740 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 0 860 0 1 {name=l30 lab=vss}
C {npath_gate.sym} 400 0 0 0 {name=xg1}
C {lab_pin.sym} 320 -20 0 0 {name=l31 lab=x1}
C {lab_pin.sym} 320 20 0 0 {name=l32 lab=y2}
C {lab_pin.sym} 480 0 0 1 {name=l33 lab=q1}
C {lab_pin.sym} 400 -60 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 400 60 0 1 {name=l35 lab=vss}
C {npath_gate.sym} 400 200 0 0 {name=xg2}
C {lab_pin.sym} 320 180 0 0 {name=l36 lab=x3}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=y4}
C {lab_pin.sym} 480 200 0 1 {name=l38 lab=q2}
C {lab_pin.sym} 400 140 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 400 260 0 1 {name=l40 lab=vss}
C {npath_gate.sym} 400 400 0 0 {name=xg3}
C {lab_pin.sym} 320 380 0 0 {name=l41 lab=x5}
C {lab_pin.sym} 320 420 0 0 {name=l42 lab=y1}
C {lab_pin.sym} 480 400 0 1 {name=l43 lab=q3}
C {lab_pin.sym} 400 340 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 400 460 0 1 {name=l45 lab=vss}
C {npath_gate.sym} 400 600 0 0 {name=xg4}
C {lab_pin.sym} 320 580 0 0 {name=l46 lab=x2}
C {lab_pin.sym} 320 620 0 0 {name=l47 lab=y3}
C {lab_pin.sym} 480 600 0 1 {name=l48 lab=q4}
C {lab_pin.sym} 400 540 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 400 660 0 1 {name=l50 lab=vss}
C {npath_gate.sym} 400 800 0 0 {name=xg5}
C {lab_pin.sym} 320 780 0 0 {name=l51 lab=x4}
C {lab_pin.sym} 320 820 0 0 {name=l52 lab=y5}
C {lab_pin.sym} 480 800 0 1 {name=l53 lab=q5}
C {lab_pin.sym} 400 740 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 400 860 0 1 {name=l55 lab=vss}
