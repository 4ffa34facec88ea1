falmix operating point at the LO crossing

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

* No RF, LO sources at their zero crossing
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.0e9 lo_hz=2.0e9
.include fixture.spice
.include copies.spice

.control
op

* Saturation margins of the load PMOS and the OTA
let load_p = v(xloadcopy.SP) - v(IFP) - @n.xloadcopy.xmpp.nsg13_lv_pmos[vdss]
let load_n = v(xloadcopy.SN) - v(IFN) - @n.xloadcopy.xmpn.nsg13_lv_pmos[vdss]
let ota_n = v(xdut.VCTRL) - v(xdut.xcmfb.TAIL) - @n.xdut.xcmfb.xm2.nsg13_lv_nmos[vdss]
let ota_p = v(VDD) - v(xdut.VCTRL) - @n.xdut.xcmfb.xm4.nsg13_lv_pmos[vdss]
let ota_tail = v(xdut.xcmfb.TAIL) - @n.xdut.xcmfb.xm5.nsg13_lv_nmos[vdss]
let load = min(load_p, load_n)
let ota = min(min(ota_n, ota_p), ota_tail)
let margin = min(load, ota) * 1e3
let vctrl = v(xdut.VCTRL)
let ifcm = (v(IFP) + v(IFN)) / 2
let ifcm_error = (ifcm - vcm) * 1e3
let pmos_ua = min(@n.xloadcopy.xmpp.nsg13_lv_pmos[ids], @n.xloadcopy.xmpn.nsg13_lv_pmos[ids]) * 1e6
echo "vctrl_v = $&vctrl"
echo "if_cm_v = $&ifcm"
echo "if_cm_error_mv = $&ifcm_error"
echo "load_pmos_ua = $&pmos_ua"
echo "load_pmos_margin_v = $&load"
echo "ota_out_margin_v = $&ota_n"
echo "ota_mirror_margin_v = $&ota_p"
echo "ota_tail_margin_v = $&ota_tail"
echo "sat_margin_mv = $&margin"

* Supply current and X-node level for the wiring check
let supply = -i(VDD) * 1e3
let vx = (v(xdut.xcore.XP) + v(xdut.xcore.XN)) / 2
echo "supply_ma = $&supply"
echo "vx_v = $&vx"
.endc
.end
