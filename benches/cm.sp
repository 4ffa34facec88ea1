falmix IF common mode with the LO running

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.7 iref=20u
.csparam vcm={vcm}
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
set wr_singlescale
set wr_vecnames

* Step VCM up by 10 mV at 1.0 us and back at 1.2 us, 1 ns edges. The step ends 200 ns before the
* late window, so if_cm_v reads the common mode with VCM at its corner value.
let vcm_high = vcm + 10m
alter @vvcm[pulse] = [ $&vcm $&vcm_high 1u 1n 1n 199n 10u 1 ]
run

* Average the common mode over two 100 ns windows 0.5 us apart (200 LO cycles each)
let cm = (v(IFP) + v(IFN)) / 2
meas tran cm_late avg cm from=1.4u to=1.5u
meas tran cm_early avg cm from=0.9u to=1.0u
meas tran vctrl avg v(xdut.VCTRL) from=1.4u to=1.5u
let settle = abs(cm_late - cm_early) * 1e3
let error = (cm_late - vcm) * 1e3
echo "if_cm_v = $&cm_late"
echo "settle_mv = $&settle"
echo "if_cm_error_mv = $&error"
echo "vctrl_v = $&vctrl"

* Common mode around the step for the post
linearize cm
wrdata cm.dat cm
.endc
.end
