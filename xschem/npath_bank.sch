v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} 300 -200 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -170 0 0 {name=p3 lab=p1}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=p2}
C {ipin.sym} -300 -110 0 0 {name=p5 lab=p3}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=p4}
C {ipin.sym} -300 -50 0 0 {name=p7 lab=p5}
C {iopin.sym} -300 -20 0 1 {name=p8 lab=vss}
T {five paths, one per clock phase} -80 -120 0 0 0.25 0.25 {}
C {npath_path.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=in}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} 0 60 0 1 {name=l4 lab=vss}
C {npath_path.sym} 0 160 0 0 {name=x2}
C {lab_pin.sym} -80 140 0 0 {name=l5 lab=in}
C {lab_pin.sym} -80 180 0 0 {name=l6 lab=p2}
C {lab_pin.sym} 80 160 0 1 {name=l7 lab=out}
C {lab_pin.sym} 0 220 0 1 {name=l8 lab=vss}
C {npath_path.sym} 0 320 0 0 {name=x3}
C {lab_pin.sym} -80 300 0 0 {name=l9 lab=in}
C {lab_pin.sym} -80 340 0 0 {name=l10 lab=p3}
C {lab_pin.sym} 80 320 0 1 {name=l11 lab=out}
C {lab_pin.sym} 0 380 0 1 {name=l12 lab=vss}
C {npath_path.sym} 0 480 0 0 {name=x4}
C {lab_pin.sym} -80 460 0 0 {name=l13 lab=in}
C {lab_pin.sym} -80 500 0 0 {name=l14 lab=p4}
C {lab_pin.sym} 80 480 0 1 {name=l15 lab=out}
C {lab_pin.sym} 0 540 0 1 {name=l16 lab=vss}
C {npath_path.sym} 0 640 0 0 {name=x5}
C {lab_pin.sym} -80 620 0 0 {name=l17 lab=in}
C {lab_pin.sym} -80 660 0 0 {name=l18 lab=p5}
C {lab_pin.sym} 80 640 0 1 {name=l19 lab=out}
C {lab_pin.sym} 0 700 0 1 {name=l20 lab=vss}
