* floating metal reached by capacitors only, next to a resistor whose body is already known
.subckt cell P Q R VSS
X1 P Q VSS rsil l=10u w=2u
X2 R P VSS VSS sg13_lv_nmos w=3u l=0.13u
C1 body VSS 6f
C2 body P 1f
C3 body Q 1f
C4 piece P 2f
C5 piece R 3f
C6 piece VSS 5f
Rfloat0 body 0 1e15
Rfloat1 piece 0 1e15
.ends cell
