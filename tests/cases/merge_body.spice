* resistor body between its two heads, and a MIM beside it
.subckt cell A B C VSS
X1 A B VSS rppd l=10.1u w=1u
X2 C VSS cap_cmim l=10u w=10u
X3 A C B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
X4 A C B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
C1 body VSS 10f
C2 body A 1f
C3 body B 1f
C4 body C 4f
C5 A VSS 2f
Rfloat0 body 0 1e15
.ends cell
