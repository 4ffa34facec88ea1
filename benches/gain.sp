falmix conversion gain at 50 MHz IF

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.7 iref=20u
.csparam vdd={vdd}
.include ../build/spice/core.spice
.include ../build/xschem/rfin.spice
.include ../build/xschem/lobuf.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../spice/falmix.spice

* RF -30 dBm at 2.05 GHz, LO 2.0 GHz
.param rf1_dbm=-30 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-30 rf2_hz=2.0e9 lo_hz=2.0e9
.include fixture.spice
.include copies.spice

.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(RFP) v(RFN) i(VDD) v(xdut.xcore.XP) v(xdut.xcore.XN)
.save v(xdut.LOQP) v(xdut.LOQN)
.save @n.xpdhccopy.xm1a.nsg13_lv_nmos[ids]

* Settle 0.3 us, then a 200 ns window (10 IF cycles, 400 LO cycles)
.tran 10p 0.51u 0.29u 10p

.control
set wr_singlescale
set wr_vecnames
run

* Supply power and X-node levels
meas tran supply avg i(VDD) from=300n to=500n
meas tran vx_mean avg v(xdut.xcore.XP) from=300n to=500n
meas tran vx_peak max v(xdut.xcore.XP) from=300n to=500n
meas tran pdhc_mean avg @n.xpdhccopy.xm1a.nsg13_lv_nmos[ids] from=300n to=500n
let vds_least = vecmin(min(v(IFP), v(IFN)) - max(v(xdut.xcore.XP), v(xdut.xcore.XN)))
let lo_swing = vecmax(abs(v(xdut.LOQP) - v(xdut.LOQN)))
let power = -supply * vdd * 1e3
let pdhc_ua = pdhc_mean * 1e6
echo "power_mw = $&power"
echo "vx_mean_v = $&vx_mean"
echo "vx_peak_v = $&vx_peak"
echo "pdhc_mean_ua = $&pdhc_ua"
echo "quad_vds_least_v = $&vds_least"
echo "lo_swing_v = $&lo_swing"

let ifd = v(IFP) - v(IFN)
let rfd = v(RFP) - v(RFN)
wrdata gain.dat ifd rfd
.endc
.end
