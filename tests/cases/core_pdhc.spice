* Case for the PDHC hold: the pdhc leaf as xschem writes it, and a core without a PDHC
.subckt pdhc XP XN VBA VSS
XM1a XP GAP VSS VSS sg13_lv_nmos w=24u l=0.13u ng=16 m=1
XM2a XN GAN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=16 m=1
XC1 XN GAP cap_cmim w=18u l=18u m=1
XC2 XP GAN cap_cmim w=18u l=18u m=1
XR1 GAP VBA VSS rppd w=0.5u l=110u m=1 b=0
XR2 GAN VBA VSS rppd w=0.5u l=110u m=1 b=0
Cw1 GAP GAN 1f
.ends
