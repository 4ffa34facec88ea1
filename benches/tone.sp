falmix 500 kHz IF tone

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

* RF -30 dBm at 2.0000 GHz, LO 1.9995 GHz
.param rf1_dbm=-30 rf1_hz=2.0e9 rf2_on=0 rf2_dbm=-30 rf2_hz=2.0004e9 lo_hz=1.9995e9
.include fixture.spice

.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(RFP) v(RFN)

* Settle 0.5 us, then a 4 us window (2 IF cycles, 7998 LO cycles)
.tran 10p 4.6u 0.5u 15p

.control
set wr_singlescale
set wr_vecnames
run
let ifd = v(IFP) - v(IFN)
let rfd = v(RFP) - v(RFN)
wrdata tone.dat ifd rfd
.endc
.end
