falmix model: two-tone at every trim code, one model instance a code

.include setup.spice
.param rf2_on=1

* Common-mode reference
VVCM VCM 0 {vcm}

* RF EMFs, two tones for 100 ohm differential
.param rf1_amp={sqrt(8*100*1e-3*pow(10, rf1_dbm/10))}
.param rf2_amp={rf2_on*sqrt(8*100*1e-3*pow(10, rf2_dbm/10))}
VRF1P RFA 0 sin(0 {rf1_amp/2} {rf1_hz})
VRF2P RFSP RFA sin(0 {rf2_amp/2} {rf2_hz})
VRF1N RFB 0 sin(0 {-rf1_amp/2} {rf1_hz})
VRF2N RFSN RFB sin(0 {-rf2_amp/2} {rf2_hz})

* LO EMF, 0 dBm available from 100 ohm differential
.param lo_amp={sqrt(8*100*1e-3)}
VLOP LOSP 0 sin(0 {lo_amp/2} {lo_hz})
VLON LOSN 0 sin(0 {-lo_amp/2} {lo_hz})

* Source resistors and next stage of one instance
.subckt codeload RFSP RFSN LOSP LOSN RFP RFN LOP LON IFP IFN
RRFP RFSP RFP 50
RRFN RFSN RFN 50
RLOP LOSP LOP 50
RLON LOSN LON 50
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k
.ends codeload

* Model cards, instances and saved nodes of the 32 codes
.include codes.spice

* Same solver settings as the single two-tone. The interp option keeps only the output grid,
* which the window start falls on, so the record is read without resampling.
.options method=gear reltol=1e-6 trtol=1e4 interp
.tran {grid} {stop} {save_from} 15p

.control
set wr_singlescale
set wr_vecnames
run
let emf = v(RFSP) - v(RFSN)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let ifd = v(IFP{$code}) - v(IFN{$code})
  wrdata code{$code}.dat ifd emf
end
.endc
.end
