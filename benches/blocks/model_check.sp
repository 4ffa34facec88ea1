falmix behavioural model smoke test

* Model values near the transistors' at tt
.param a1=30m a2=20m a3=-0.2 a5=0 vsw=0.06 lo_gain=0.6 vos_p=0 vos_n=0
.param b1=1.2m r_d=4200 c_l=1.5p t0=30 fp=400k share=0.5

* Tones of -20 dBm at 2.0000 and 2.0004 GHz, LO 0 dBm at 1.9995 GHz
.param rf1_dbm=-20 rf1_hz=2.0e9 rf2_dbm=-20 rf2_hz=2.0004e9 lo_hz=1.9995e9 max_step=15p
.param lo_amp={sqrt(8*100*1e-3)}
.param rf1_amp={sqrt(8*100*1e-3*pow(10, rf1_dbm/10))}
.param rf2_amp={sqrt(8*100*1e-3*pow(10, rf2_dbm/10))}

* RF source: two tones behind 100 ohm differential
VRF1P RFA 0 sin(0 {rf1_amp/2} {rf1_hz})
VRF2P RFSP RFA sin(0 {rf2_amp/2} {rf2_hz})
VRF1N RFB 0 sin(0 {-rf1_amp/2} {rf1_hz})
VRF2N RFSN RFB sin(0 {-rf2_amp/2} {rf2_hz})
RRFP RFSP RFP 50
RRFN RFSN RFN 50

* LO source: 0 dBm available from 100 ohm differential
VLOP LOSP 0 sin(0 {lo_amp/2} {lo_hz})
VLON LOSN 0 sin(0 {-lo_amp/2} {lo_hz})
RLOP LOSP LOP 50
RLON LOSN LON 50

* Common-mode reference and IF load
VVCM VCM 0 0.7
CIFP IFP 0 1p
CIFN IFN 0 1p
RIF IFP IFN 20k

NDUT RFP RFN LOP LON IFP IFN VCM falmix
.model falmix falmix_model r_rf=100 r_lo=100 lo_gain={lo_gain} vsw={vsw} vos_p={vos_p} vos_n={vos_n}
+ a1={a1} a2={a2} a3={a3} a5={a5} b1={b1} r_d={r_d} c_l={c_l} t0={t0} fp={fp} share={share}

* Tight Newton tolerance, and the maximum step alone sets the time grid. At reltol=1e-4 the
* mixing product of two node voltages leaves a product floor near -73 dBc, and a time grid
* that follows the signal adds spurs of its own.
.options method=gear reltol=1e-6 trtol=1e4

* Settle 0.5 us, then a 10 us window (bins of 100 kHz), saved from 0.49 us to cover its start
.tran 10p 10.5u 0.49u {max_step}

.control
pre_osdi falmix.osdi
set wr_singlescale
set wr_vecnames
run
let ifd = v(IFP) - v(IFN)
let emf = v(RFSP) - v(RFSN)
let ifcm = (v(IFP) + v(IFN)) / 2
meas tran ifcm_mean avg ifcm from=0.5u to=10.5u
echo "ifcm_mean_v = $&ifcm_mean"
wrdata model_check.dat ifd emf
.endc
.end
