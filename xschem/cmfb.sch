v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=IFP}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=IFN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VCM}
C {opin.sym} -400 -500 0 0 {name=p6 lab=VCTRL}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=NBOTA}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSA w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=SENSE}
T {400 kohm each, 800 kohm across the 20 kohm stage} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RSB w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=IFN}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=SENSE}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RSC w=0.5u l=735u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=SENSE}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
T {378 kohm, shifts 0.7 V to 0.46 V} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CSA model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l7 lab=IFP}
C {lab_pin.sym} 0 230 0 0 {name=l8 lab=SENSE}
T {434 fF, with the OTA gate it matches the resistive ratio} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CSB model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l9 lab=IFN}
C {lab_pin.sym} 100 230 0 0 {name=l10 lab=SENSE}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RRA w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=REF}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RRB w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=REF}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RRC w=0.5u l=735u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=REF}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CRA model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l17 lab=VCM}
C {lab_pin.sym} 500 230 0 0 {name=l18 lab=REF}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CRB model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 600 230 0 0 {name=l20 lab=REF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l21 lab=DIODE}
C {lab_pin.sym} -20 -400 0 0 {name=l22 lab=SENSE}
C {lab_pin.sym} 20 -370 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 20 -400 0 0 {name=l24 lab=VSS}
T {weak inversion at 7.5 uA, low VGS keeps the tail saturated} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M2 l=2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l25 lab=VCTRL}
C {lab_pin.sym} 280 -400 0 0 {name=l26 lab=REF}
C {lab_pin.sym} 320 -370 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 320 -400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M3 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l29 lab=DIODE}
C {lab_pin.sym} -20 -600 0 0 {name=l30 lab=DIODE}
C {lab_pin.sym} 20 -630 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 -600 0 0 {name=l32 lab=VDD}
T {mirror pole far above the 10 MHz crossover} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M4 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 0 {name=l33 lab=VCTRL}
C {lab_pin.sym} 280 -600 0 0 {name=l34 lab=DIODE}
C {lab_pin.sym} 320 -630 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 320 -600 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -250 0 0 {name=M5 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -280 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} 130 -250 0 0 {name=l38 lab=NBOTA}
C {lab_pin.sym} 170 -220 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 170 -250 0 0 {name=l40 lab=VSS}
T {15 uA, six units of the bias diode, holds T/(1+T) within 3 deg at 400 kHz} 190 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -500 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -530 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 600 -470 0 0 {name=l42 lab=VCTRL}
T {adds to the load PMOS gates, which set the crossover} 640 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -500 0 0 {name=CWV model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=l43 lab=VCTRL}
C {lab_pin.sym} 700 -470 0 0 {name=l44 lab=VSS}
T {VCTRL route to the load} 740 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -500 0 0 {name=CWS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l45 lab=SENSE}
C {lab_pin.sym} 800 -470 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -500 0 0 {name=CWD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -530 0 0 {name=l47 lab=DIODE}
C {lab_pin.sym} 900 -470 0 0 {name=l48 lab=VSS}
