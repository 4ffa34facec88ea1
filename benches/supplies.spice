* falmix bench supplies and next stage

* Supply, reference current and common-mode reference
VDD VDD 0 {vdd}
IREF VDD IREF {iref}
VVCM VCM 0 {vcm}

* Trim pins at the balanced code 15
VTRIM4 TRIM4 0 0
VTRIM3 TRIM3 0 {vdd}
VTRIM2 TRIM2 0 {vdd}
VTRIM1 TRIM1 0 {vdd}
VTRIM0 TRIM0 0 {vdd}

* Next stage
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k
