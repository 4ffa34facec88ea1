* falmix model fixture

* Model with the fitted card of setup.spice
Nmix RFP RFN LOP LON IFP IFN VCM falmix_fit

* Common-mode reference and next stage
VVCM VCM 0 {vcm}
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k

* RF source, up to two tones behind 100 ohm differential
.param rf1_amp={sqrt(8*100*1e-3*pow(10, rf1_dbm/10))}
.param rf2_amp={rf2_on*sqrt(8*100*1e-3*pow(10, rf2_dbm/10))}
VRF1P RFA 0 sin(0 {rf1_amp/2} {rf1_hz})
VRF2P RFSP RFA sin(0 {rf2_amp/2} {rf2_hz})
VRF1N RFB 0 sin(0 {-rf1_amp/2} {rf1_hz})
VRF2N RFSN RFB sin(0 {-rf2_amp/2} {rf2_hz})
RRFP RFSP RFP 50
RRFN RFSN RFN 50

* LO source, 0 dBm available from 100 ohm differential
.param lo_amp={sqrt(8*100*1e-3)}
VLOP LOSP 0 sin(0 {lo_amp/2} {lo_hz})
VLON LOSN 0 sin(0 {-lo_amp/2} {lo_hz})
RLOP LOSP LOP 50
RLON LOSN LON 50
