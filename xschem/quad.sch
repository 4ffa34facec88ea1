v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IFP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LOQP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=XP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {widest allowed (3 um fingers), because the IF swing at the drains sets IIP3} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=IFN}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=LOQN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=XP}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {widest allowed (3 um fingers), because the IF swing at the drains sets IIP3} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=IFP}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=LOQN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {widest allowed (3 um fingers), because the IF swing at the drains sets IIP3} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=IFN}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=LOQP}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=XN}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {widest allowed (3 um fingers), because the IF swing at the drains sets IIP3} 60 590 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=XP}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=XN}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=LOQP}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=LOQN}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=IFP}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=IFN}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
