* a capacitor line cut short
.subckt cell A B VSS
X1 A B VSS rppd l=10.1u w=1u
C1 body VSS 10f
C2 body A
Rfloat0 body 0 1e15
.ends cell
