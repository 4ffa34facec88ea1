falmix start-up from 0 V with the LO running

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.7 iref=20u
.include ../build/spice/core.spice
.include ../build/xschem/rfin.spice
.include ../build/xschem/lobuf.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../spice/falmix.spice

.param lo_amp={sqrt(8*100*1e-3)} lo_hz=2.0e9

* Supply ramps from 0 V in 100 ns; reference current and VCM already present
VDD VDD 0 pwl(0 0 100n {vdd})
IREF VDD IREF {iref}
VVCM VCM 0 {vcm}

* Trim pins at the balanced code 15, following the supply
VTRIM4 TRIM4 0 0
BTRIM3 TRIM3 0 v=v(VDD)
BTRIM2 TRIM2 0 v=v(VDD)
BTRIM1 TRIM1 0 v=v(VDD)
BTRIM0 TRIM0 0 v=v(VDD)

* RF pins terminated, LO 0 dBm from 100 ohm
RRFP RFP 0 50
RRFN RFN 0 50
VLOP LOSP 0 sin(0 {lo_amp/2} {lo_hz})
VLON LOSN 0 sin(0 {-lo_amp/2} {lo_hz})
RLOP LOSP LOP 50
RLON LOSN LON 50

* Next stage
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k

xdut VDD 0 RFP RFN LOP LON IFP IFN IREF VCM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 falmix

.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(VDD)
.tran 10p 1.5u 0 15p uic

.control
run

* Common mode over the last 100 ns (200 LO cycles)
let cm = (v(IFP) + v(IFN)) / 2
meas tran cm_end avg cm from=1.4u to=1.5u
meas tran cm_mid avg cm from=0.9u to=1.0u
let drift = abs(cm_end - cm_mid) * 1e3
echo "if_cm_v = $&cm_end"
echo "drift_mv = $&drift"
.endc
.end
