* a transistor drain on a net that Magic marked floating
.subckt cell A B VSS
X1 A B VSS rppd l=10.1u w=1u
X2 lost A VSS VSS sg13_lv_nmos w=3u l=0.13u
C1 lost VSS 3f
Rfloat0 lost 0 1e15
.ends cell
