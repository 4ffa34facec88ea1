* falmix core

* Drawn unit: transconductor, PDHC pair, switching quad and IF load
.subckt core VDD VSS GP GN VBA LOQP LOQN IFP IFN VCTRL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GMSENSE
xgm GP GN XP XN VSS gm
xpdhc XP XN VBA VSS pdhc
xquad XP XN LOQP LOQN IFP IFN VSS quad
xload VDD VSS IFP IFN VCTRL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 load

* Sense wire from the middle of gm's source plate, 1.7 ohm of Metal3. The kit's tie element
* is read as a wire by LVS, where the wire and VSS meet at the plate.
xsense GMSENSE VSS ptap1 r=1.7
.ends core
