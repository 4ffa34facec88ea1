* two trim branches share a head; each body couples more to its own far head
.subckt cell S T1 T2 VSS
X1 S T1 VSS rppd l=10.1u w=1u
X2 S T2 VSS rppd l=10.1u w=1u
C1 first VSS 2f
C2 first S 0.1f
C3 first T1 0.05f
C4 first T2 0.01f
C5 second VSS 4f
C6 second S 0.1f
C7 second T2 0.05f
C8 second T1 0.01f
Rfloat0 first 0 1e15
Rfloat1 second 0 1e15
.ends cell
