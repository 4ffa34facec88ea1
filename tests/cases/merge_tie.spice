* sense port tied to ground by the extraction, beside a floating plate
.subckt cell A SENSE VSS
X1 A SENSE VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
Rtie0 SENSE VSS 1m
C1 plate A 2f
C2 plate VSS 2f
Rfloat0 plate 0 1e15
.ends cell
