* falmix mixer

.subckt falmix VDD VSS RFP RFN LOP LON IFP IFN IREF VCM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* RF input and core
xrfin RFP RFN GP GN VB VSS rfin
xcore VDD VSS GP GN VBA LOQP LOQN IFP IFN VCTRL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GMSENSE core

* LO buffer
xlobuf VDD VSS LOP LON LOQP LOQN VLB VQG NBLO lobuf

* Common-mode loop
xcmfb VDD VSS IFP IFN VCM VCTRL NBOTA cmfb

* Bias from IREF
xbias VDD VSS IREF VB VQG VLB VBA NBLO NBOTA GMSENSE bias
.ends falmix
