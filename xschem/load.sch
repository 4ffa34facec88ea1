v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=IFP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=IFN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=TRIM4}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=TRIM0}
T {IFP side} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RLP w=2u l=214u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=IFP}
T {750 ohm, 45% of a side's 1.5 mA at 0.7 V} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RSP w=20u l=1.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=SP}
T {20 ohm rppd, the material of the trim branches} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPP l=0.3u w=1260u ng=126 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=IFP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VCTRL}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=SP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=SP}
T {gate area of 375 um2 for mismatch, short L for a low V_DSsat at 1.12 mA (ss_hot)} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MTP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l13 lab=TP0}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=GP0}
C {lab_pin.sym} 420 -430 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=VDD}
T {4u per bit unit, 520 ohm on, 16% of its branch} 440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -280 0 0 {name=RTP0 w=1u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -310 0 0 {name=l17 lab=TP0}
C {lab_pin.sym} 420 -250 0 0 {name=l18 lab=SP}
T {LSB 3.2 kohm, 0.2% of the PMOS Gm; w doubles per bit} 460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -400 0 0 {name=MTP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -370 0 0 {name=l19 lab=TP1}
C {lab_pin.sym} 560 -400 0 0 {name=l20 lab=GP1}
C {lab_pin.sym} 600 -430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 600 -400 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/rppd.sym} 600 -280 0 0 {name=RTP1 w=2u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -310 0 0 {name=l23 lab=TP1}
C {lab_pin.sym} 600 -250 0 0 {name=l24 lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -400 0 0 {name=MTP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -370 0 0 {name=l25 lab=TP2}
C {lab_pin.sym} 740 -400 0 0 {name=l26 lab=GP2}
C {lab_pin.sym} 780 -430 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/rppd.sym} 780 -280 0 0 {name=RTP2 w=4u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -310 0 0 {name=l29 lab=TP2}
C {lab_pin.sym} 780 -250 0 0 {name=l30 lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -400 0 0 {name=MTP3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -370 0 0 {name=l31 lab=TP3}
C {lab_pin.sym} 920 -400 0 0 {name=l32 lab=GP3}
C {lab_pin.sym} 960 -430 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 960 -400 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/rppd.sym} 960 -280 0 0 {name=RTP3 w=8u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -310 0 0 {name=l35 lab=TP3}
C {lab_pin.sym} 960 -250 0 0 {name=l36 lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=MTP4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -370 0 0 {name=l37 lab=TP4}
C {lab_pin.sym} 1100 -400 0 0 {name=l38 lab=GP4}
C {lab_pin.sym} 1140 -430 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1140 -400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/rppd.sym} 1140 -280 0 0 {name=RTP4 w=16u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -310 0 0 {name=l41 lab=TP4}
C {lab_pin.sym} 1140 -250 0 0 {name=l42 lab=SP}
T {IFN side} 1400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 1400 0 0 0 {name=RLN w=2u l=214u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1400 30 0 0 {name=l44 lab=IFN}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=RSN w=20u l=1.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1600 -170 0 0 {name=l46 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPN l=0.3u w=1260u ng=126 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l47 lab=IFN}
C {lab_pin.sym} 1580 0 0 0 {name=l48 lab=VCTRL}
C {lab_pin.sym} 1620 -30 0 0 {name=l49 lab=SN}
C {lab_pin.sym} 1620 0 0 0 {name=l50 lab=SN}
T {trim copy held at code 15} 1800 -550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MTN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l55 lab=TN0}
C {lab_pin.sym} 1780 -400 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1820 -430 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1820 -400 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/rppd.sym} 1820 -280 0 0 {name=RTN0 w=1u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -310 0 0 {name=l59 lab=TN0}
C {lab_pin.sym} 1820 -250 0 0 {name=l60 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -400 0 0 {name=MTN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -370 0 0 {name=l61 lab=TN1}
C {lab_pin.sym} 1960 -400 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2000 -430 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2000 -400 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 -280 0 0 {name=RTN1 w=2u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -310 0 0 {name=l65 lab=TN1}
C {lab_pin.sym} 2000 -250 0 0 {name=l66 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -400 0 0 {name=MTN2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -370 0 0 {name=l67 lab=TN2}
C {lab_pin.sym} 2140 -400 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 2180 -430 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/rppd.sym} 2180 -280 0 0 {name=RTN2 w=4u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 -310 0 0 {name=l71 lab=TN2}
C {lab_pin.sym} 2180 -250 0 0 {name=l72 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -400 0 0 {name=MTN3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -370 0 0 {name=l73 lab=TN3}
C {lab_pin.sym} 2320 -400 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 2360 -430 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2360 -400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/rppd.sym} 2360 -280 0 0 {name=RTN3 w=8u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 -310 0 0 {name=l77 lab=TN3}
C {lab_pin.sym} 2360 -250 0 0 {name=l78 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -400 0 0 {name=MTN4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -370 0 0 {name=l79 lab=TN4}
C {lab_pin.sym} 2500 -400 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 2540 -430 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2540 -400 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/rppd.sym} 2540 -280 0 0 {name=RTN4 w=16u l=10.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2540 -310 0 0 {name=l83 lab=TN4}
C {lab_pin.sym} 2540 -250 0 0 {name=l84 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l85 lab=GP0}
C {lab_pin.sym} 280 -900 0 0 {name=l86 lab=TRIM0}
C {lab_pin.sym} 320 -930 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=l88 lab=VDD}
T {static inverter, high code bit turns the switch on} 340 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -780 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -810 0 0 {name=l89 lab=GP0}
C {lab_pin.sym} 280 -780 0 0 {name=l90 lab=TRIM0}
C {lab_pin.sym} 320 -750 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 320 -780 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -900 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -870 0 0 {name=l93 lab=GP1}
C {lab_pin.sym} 480 -900 0 0 {name=l94 lab=TRIM1}
C {lab_pin.sym} 520 -930 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 520 -900 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -780 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -810 0 0 {name=l97 lab=GP1}
C {lab_pin.sym} 480 -780 0 0 {name=l98 lab=TRIM1}
C {lab_pin.sym} 520 -750 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 520 -780 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -870 0 0 {name=l101 lab=GP2}
C {lab_pin.sym} 680 -900 0 0 {name=l102 lab=TRIM2}
C {lab_pin.sym} 720 -930 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 720 -900 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -780 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -810 0 0 {name=l105 lab=GP2}
C {lab_pin.sym} 680 -780 0 0 {name=l106 lab=TRIM2}
C {lab_pin.sym} 720 -750 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 720 -780 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -870 0 0 {name=l109 lab=GP3}
C {lab_pin.sym} 880 -900 0 0 {name=l110 lab=TRIM3}
C {lab_pin.sym} 920 -930 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 920 -900 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -780 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -810 0 0 {name=l113 lab=GP3}
C {lab_pin.sym} 880 -780 0 0 {name=l114 lab=TRIM3}
C {lab_pin.sym} 920 -750 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 920 -780 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -900 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -870 0 0 {name=l117 lab=GP4}
C {lab_pin.sym} 1080 -900 0 0 {name=l118 lab=TRIM4}
C {lab_pin.sym} 1120 -930 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1120 -900 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -780 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -810 0 0 {name=l121 lab=GP4}
C {lab_pin.sym} 1080 -780 0 0 {name=l122 lab=TRIM4}
C {lab_pin.sym} 1120 -750 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1120 -780 0 0 {name=l124 lab=VSS}
T {R_D, 5.2 kohm, sets the differential gain, 6 dB at ss with bcs passives and 18 uA of IREF} 600 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RD w=2u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l125 lab=IFP}
C {lab_pin.sym} 600 230 0 0 {name=l126 lab=IFN}
