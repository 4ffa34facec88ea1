v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -400 -400 0 0 0.4 0.4 {}
T {IREF comes from outside and nothing here is self-biased, so no start-up circuit is needed.} -400 -370 0 0 0.25 0.25 {}
T {Every PMOS finger is w=2u l=2u at 2.5 uA.} -400 -340 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -140 0 0 {name=p4 lab=VB}
C {opin.sym} -400 -120 0 0 {name=p5 lab=VQG}
C {opin.sym} -400 -100 0 0 {name=p6 lab=VLB}
C {opin.sym} -400 -80 0 0 {name=p7 lab=VBA}
C {opin.sym} -400 -60 0 0 {name=p8 lab=NBLO}
C {opin.sym} -400 -40 0 0 {name=p9 lab=NBOTA}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=GMSENSE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NR}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=NR}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, eight 2.5 uA units of the OTA tail device} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MK0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l6 lab=NR}
C {lab_pin.sym} 780 0 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VSS}
T {stacked diode, biases the cascode of MN1} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=NK}
C {lab_pin.sym} 1620 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l11 lab=NR}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=VSS}
T {10 uA into the PMOS diode} 1660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MK1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 2420 30 0 1 {name=l14 lab=NK}
C {lab_pin.sym} 2380 0 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 2420 0 0 1 {name=l16 lab=VSS}
T {cascode holds MN1 at the V_DS of MN0, else DIBL adds 20 %} 2460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP0 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 3220 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 3220 0 0 1 {name=l20 lab=VDD}
T {PMOS diode, 2.5 uA a finger} 3260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=2u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=VB}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {125 uA to the gm replica} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MC1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=VB}
C {lab_pin.sym} 820 330 0 1 {name=l26 lab=XR}
C {lab_pin.sym} 780 300 0 0 {name=l27 lab=VQG}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
T {cascode at low density, holds the replica drain near V_X = 0.35 V} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MR1 l=0.2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l29 lab=XR}
C {lab_pin.sym} 1620 330 0 1 {name=l30 lab=GMSENSE}
C {lab_pin.sym} 1580 300 0 0 {name=l31 lab=VB}
C {lab_pin.sym} 1620 300 0 1 {name=l32 lab=VSS}
T {one gm finger, 1:12 of a 1.5 mA side, source on gm's sensed ground} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MP2 l=2u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l33 lab=VQG}
C {lab_pin.sym} 2420 270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 2420 300 0 1 {name=l36 lab=VDD}
T {62.5 uA to the switch replica} 2460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l37 lab=VQG}
C {lab_pin.sym} 3220 330 0 1 {name=l38 lab=SQ}
C {lab_pin.sym} 3180 300 0 0 {name=l39 lab=VQG}
C {lab_pin.sym} 3220 300 0 1 {name=l40 lab=VSS}
T {switch replica at 31 uA/um, the density of 0.75 mA in 24 um} 3260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RQ w=1u l=12.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l41 lab=SQ}
C {lab_pin.sym} 0 630 0 1 {name=l42 lab=VSS}
T {3.3 kohm, 0.21 V stands for V_X at the LO crossing, VQG near 0.86 V} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP3 l=2u w=22u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l43 lab=VLB}
C {lab_pin.sym} 820 570 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 820 600 0 1 {name=l46 lab=VDD}
T {27.5 uA to the CML replica} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l47 lab=VLB}
C {lab_pin.sym} 1620 630 0 1 {name=l48 lab=SL}
C {lab_pin.sym} 1580 600 0 0 {name=l49 lab=VLB}
C {lab_pin.sym} 1620 600 0 1 {name=l50 lab=VSS}
T {CML replica at the pair density of 28 uA/um} 1660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RL w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 1 {name=l51 lab=SL}
C {lab_pin.sym} 2400 630 0 1 {name=l52 lab=VSS}
T {6.3 kohm, puts VLB near 0.83 V and the lobuf tail V_DS near 0.24 V} 2460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 630 0 1 {name=l53 lab=VBA}
C {lab_pin.sym} 3220 570 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 3180 600 0 0 {name=l55 lab=PG}
C {lab_pin.sym} 3220 600 0 1 {name=l56 lab=VDD}
T {2.5 uA} 3260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MA1 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=VBA}
C {lab_pin.sym} 20 930 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l59 lab=VBA}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=VSS}
T {PDHC replica diode, 5 of the 16 fingers of one PDHC device} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l61 lab=NBOTA}
C {lab_pin.sym} 820 870 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l63 lab=PG}
C {lab_pin.sym} 820 900 0 1 {name=l64 lab=VDD}
T {2.5 uA} 860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MO1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l65 lab=NBOTA}
C {lab_pin.sym} 1620 930 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l67 lab=NBOTA}
C {lab_pin.sym} 1620 900 0 1 {name=l68 lab=VSS}
T {OTA tail unit, two make the 5 uA tail} 1660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MP6 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l69 lab=NBLO}
C {lab_pin.sym} 2420 870 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l71 lab=PG}
C {lab_pin.sym} 2420 900 0 1 {name=l72 lab=VDD}
T {20 uA} 2460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l73 lab=ND}
C {lab_pin.sym} 3220 930 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 3180 900 0 0 {name=l75 lab=NBLO}
C {lab_pin.sym} 3220 900 0 1 {name=l76 lab=VSS}
T {one lobuf tail finger at 20 uA, 1:110} 3260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MKB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l77 lab=NBLO}
C {lab_pin.sym} 20 1230 0 1 {name=l78 lab=ND}
C {lab_pin.sym} -20 1200 0 0 {name=l79 lab=VLB}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=VSS}
T {gate at VLB holds MB1 at the tail V_DS, DIBL costs 9 % without it} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CVB model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l81 lab=VB}
C {lab_pin.sym} 800 1230 0 1 {name=l82 lab=VSS}
T {4 pF, VB feeds the gm gates through 50 ohm} 860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CVQ model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l83 lab=VQG}
C {lab_pin.sym} 1600 1230 0 1 {name=l84 lab=VSS}
T {2 pF} 1660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CVL model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 1 {name=l85 lab=VLB}
C {lab_pin.sym} 2400 1230 0 1 {name=l86 lab=VSS}
T {1 pF} 2460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1200 0 0 {name=CVA model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 1 {name=l87 lab=VBA}
C {lab_pin.sym} 3200 1230 0 1 {name=l88 lab=VSS}
T {1 pF} 3260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CNB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l89 lab=NBLO}
C {lab_pin.sym} 0 1530 0 1 {name=l90 lab=VSS}
T {1 pF} 60 1550 0 0 0.2 0.2 {}
