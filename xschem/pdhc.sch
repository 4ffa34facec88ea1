v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1a l=0.13u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GAP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {16 x 1.5 um at L = 0.13 um, 6.4 uA static and 13 uA mean with the LO (gm/ID 26)} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2a l=0.13u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=XN}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=GAN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {16 x 1.5 um at L = 0.13 um, 6.4 uA static and 13 uA mean with the LO (gm/ID 26)} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=GAP}
T {0.5 pF, cross coupling from the opposite X node} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l11 lab=XP}
C {lab_pin.sym} 600 230 0 1 {name=l12 lab=GAN}
T {0.5 pF, cross coupling from the opposite X node} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5u l=110u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=GAP}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=VBA}
T {56 kohm, at least 50 kohm at res_bcs, coupling corner near 6 MHz} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R2 w=0.5u l=110u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l15 lab=GAN}
C {lab_pin.sym} 1200 230 0 1 {name=l16 lab=VBA}
T {56 kohm, at least 50 kohm at res_bcs, coupling corner near 6 MHz} 1240 190 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=XP}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=XN}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=VBA}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
