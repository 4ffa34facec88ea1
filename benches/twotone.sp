falmix two-tone IIP3 on transistors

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

* Tones of -20 dBm at 2.0000 and 2.0004 GHz, LO 1.9995 GHz
.param rf1_dbm=-20 rf1_hz=2.0e9 rf2_on=1 rf2_dbm=-20 rf2_hz=2.0004e9 lo_hz=1.9995e9
.include fixture.spice
.include copies.spice

.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(RFSP) v(RFSN) v(xdut.xcore.XP) v(xdut.xcore.XN)
.save v(xloadcopy.SP) v(xloadcopy.SN)
.save @n.xloadcopy.xmpp.nsg13_lv_pmos[vdss] @n.xloadcopy.xmpn.nsg13_lv_pmos[vdss]

* Settle 0.5 us, then a 10 us window (bins of 100 kHz)
.tran 10p 10.6u 0.5u 15p

.control
set wr_singlescale
set wr_vecnames
run

* Least switch V_DS and load PMOS margin over the window
let switch_vds = min(v(IFP), v(IFN)) - max(v(xdut.xcore.XP), v(xdut.xcore.XN))
let margin_p = v(xloadcopy.SP) - v(IFP) - @n.xloadcopy.xmpp.nsg13_lv_pmos[vdss]
let margin_n = v(xloadcopy.SN) - v(IFN) - @n.xloadcopy.xmpn.nsg13_lv_pmos[vdss]
let pmos_margin = min(margin_p, margin_n)
meas tran switch_least min switch_vds from=0.55u to=10.55u
meas tran pmos_least min pmos_margin from=0.55u to=10.55u
let pmos_mv = pmos_least * 1e3
echo "switch_vds_least_v = $&switch_least"
echo "pmos_margin_mv = $&pmos_mv"

let ifd = v(IFP) - v(IFN)
let emf = v(RFSP) - v(RFSN)
wrdata twotone.dat ifd emf
.endc
.end
