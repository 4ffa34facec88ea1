falmix IF common mode with the LO running

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.7
.include ../build/spice/core.spice
.include ../build/xschem/rfin.spice
.include ../build/xschem/lobuf.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../spice/falmix.spice

* LO 2.0 GHz, no RF
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.0e9 lo_hz=2.0e9
.include fixture.spice

.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(xdut.VCTRL)
.tran 10p 1.5u 0 15p

.control
run

* Average the common mode over two 100 ns windows 0.5 us apart (200 LO cycles each)
let cm = (v(IFP) + v(IFN)) / 2
meas tran cm_late avg cm from=1.4u to=1.5u
meas tran cm_early avg cm from=0.9u to=1.0u
meas tran vctrl avg v(xdut.VCTRL) from=1.4u to=1.5u
let settle = abs(cm_late - cm_early) * 1e3
echo "if_cm_v = $&cm_late"
echo "settle_mv = $&settle"
echo "vctrl_v = $&vctrl"
.endc
.end
