* falmix blocks with the quad frozen and VCTRL brought out

.include supplies.spice

* Quiet LO input
RLOP LOP 0 50
RLON LON 0 50

* Blocks of falmix, VCTRL split into the OTA side (VCTRLA) and the load side (VCTRLB)
xcore VDD 0 GP GN VBA LOQP LOQN IFP IFN VCTRLB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GMSENSE core
xlobuf VDD 0 LOP LON LOQP LOQN VLB VQG NBLO lobuf
xcmfb VDD 0 IFP IFN VCM VCTRLA NBOTA cmfb
xbias VDD 0 IREF VB VQG VLB VBA NBLO NBOTA GMSENSE bias

* Quad held in one static LO state, 0.3 V either side of VQG
.param lostate=1
BLOQP LOQP 0 V=v(VQG) + 0.3*lostate
BLOQN LOQN 0 V=v(VQG) - 0.3*lostate
