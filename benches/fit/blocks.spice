* falmix blocks for the fitting runs

* Supply, reference and the trim pins at code {code}
VDD VDD 0 {vdd}
IREF VDD IREF 20u
VVCM VCM 0 {vcm}
VTRIM4 TRIM4 0 {vdd * floor(code / 16 - floor(code / 32) * 2)}
VTRIM3 TRIM3 0 {vdd * floor(code / 8 - floor(code / 16) * 2)}
VTRIM2 TRIM2 0 {vdd * floor(code / 4 - floor(code / 8) * 2)}
VTRIM1 TRIM1 0 {vdd * floor(code / 2 - floor(code / 4) * 2)}
VTRIM0 TRIM0 0 {vdd * (code - floor(code / 2) * 2)}

* The falmix top follows in top.spice, flattened, with the OTA output (VCTRLA) and the LO buffer
* outputs (LOBP, LOBN) split from the core. Every run has the same instances in the same order, so
* a mismatch sample draws the same devices in each.

* RF source, up to two tones behind 100 ohm differential
.param rf1_amp={sqrt(8*100*1e-3*pow(10, rf1_dbm/10))}
.param rf2_amp={rf2_on*sqrt(8*100*1e-3*pow(10, rf2_dbm/10))}
VRF1P RFA 0 sin(0 {rf1_amp/2} {rf1_hz})
VRF2P RFSP RFA sin(0 {rf2_amp/2} {rf2_hz})
VRF1N RFB 0 sin(0 {-rf1_amp/2} {rf1_hz})
VRF2N RFSN RFB sin(0 {-rf2_amp/2} {rf2_hz})
RRFP RFSP RFP 50
RRFN RFSN RFN 50

* LO source, lo_on times 0 dBm available from 100 ohm differential
.param lo_amp={lo_on*sqrt(8*100*1e-3)}
VLOP LOSP 0 sin(0 {lo_amp/2} {lo_hz})
VLON LOSN 0 sin(0 {-lo_amp/2} {lo_hz})
RLOP LOSP LOP 50
RLON LOSN LON 50
