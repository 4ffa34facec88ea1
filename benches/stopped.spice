* falmix blocks with the LO stopped and VCTRL brought out

.include supplies.spice

* Quiet LO input behind the 100 ohm source
RLOP LOP 0 50
RLON LON 0 50

* Blocks of falmix, VCTRL split into the OTA side (VCTRLA) and the load side (VCTRLB)
xcore VDD 0 GP GN VBA LOQP LOQN IFP IFN VCTRLB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GMSENSE core
xlobuf VDD 0 LOP LON LOQP LOQN VLB VQG NBLO lobuf
xcmfb VDD 0 IFP IFN VCM VCTRLA NBOTA cmfb
xbias VDD 0 IREF VB VQG VLB VBA NBLO NBOTA GMSENSE bias
