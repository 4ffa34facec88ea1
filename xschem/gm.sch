v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.2u w=54u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {1.5 mA at gm/ID 8.6, 4.5 um fingers as in the VB replica} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.2u w=54u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=XN}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {1.5 mA at gm/ID 8.6, 4.5 um fingers as in the VB replica} 60 190 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=GP}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=GN}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=XP}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=XN}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
