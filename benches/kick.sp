falmix PDHC latch check with the LO stopped

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.7 iref=20u
.include ../build/spice/core.spice
.include ../build/xschem/rfin.spice
.include ../build/xschem/lobuf.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice

* RF input from a quiet 100 ohm source
RRFP RFP 0 50
RRFN RFN 0 50
xrfin RFP RFN GP GN VB 0 rfin
.include stopped.spice
VZ VCTRLB VCTRLA 0

* Push 200 uA into XP for 5 ns, then let it go
IKICK 0 xcore.XP pulse(0 200u 20n 0.2n 0.2n 5n 1)

.options method=gear reltol=1e-4
.save v(xcore.XP) v(xcore.XN)
.tran 10p 200n 0 50p

.control
run

* X-node imbalance before the kick and 150 ns after it
let xd = v(xcore.XP) - v(xcore.XN)
meas tran before avg xd from=10n to=19n
meas tran peak max xd from=20n to=30n
meas tran after avg xd from=180n to=200n
let residual = abs(after - before) * 1e3
let pushed = (peak - before) * 1e3
echo "kick_mv = $&pushed"
echo "kick_residual_mv = $&residual"
.endc
.end
