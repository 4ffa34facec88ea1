IF load and CMFB operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/load.spice
.include ../../build/xschem/cmfb.spice
.param vdd=1.2
.param vcm=0.7
.temp 27
.options method=gear reltol=1e-4

* set supply, reference and the balanced trim code 15
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vt4 trim4 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 {vdd}
vt1 trim1 0 {vdd}
vt0 trim0 0 {vdd}

* bias the OTA tail as the bias block does
ibias vdd nbota 2.5u
xdiode nbota nbota 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* place the blocks
xload vdd 0 ifp ifn vctrl trim4 trim3 trim2 trim1 trim0 load
xcmfb vdd 0 ifp ifn vcm vctrl nbota cmfb

* stand in for the quad and load with the next stage
isinkp ifp 0 1.5m
isinkn ifn 0 1.5m
cnextp ifp 0 1p
cnextn ifn 0 1p
rnext ifp ifn 20k

.control
echo "running operating point"
op
let if_cm = (v(ifp) + v(ifn)) / 2
let vctrl = v(vctrl)
let if_diff_mv = 1e3 * (v(ifp) - v(ifn))
let vsd_load = v(xload.sp) - v(ifp)
let margin_load_pmos = vsd_load - @n.xload.xmpp.nsg13_lv_pmos[vdss]
let margin_ota_out_n = v(vctrl) - v(xcmfb.tail) - @n.xcmfb.xm2.nsg13_lv_nmos[vdss]
let margin_ota_out_p = v(vdd) - v(vctrl) - @n.xcmfb.xm4.nsg13_lv_pmos[vdss]
let margin_ota_tail = v(xcmfb.tail) - @n.xcmfb.xm5.nsg13_lv_nmos[vdss]
let vov_load_pmos = @n.xload.xmpp.nsg13_lv_pmos[vgt]
let id_pmos_ma = 1e3 * @n.xload.xmpp.nsg13_lv_pmos[ids]
let rs_drop = v(vdd) - v(xload.sp)
let i_sense = (v(ifp) - v(xcmfb.sense)) / 400e3
let pmos_share = @n.xload.xmpp.nsg13_lv_pmos[ids] / (1.5e-3 + i_sense)
let rl_share = 1 - pmos_share
let gm_load_ms = 1e3 * @n.xload.xmpp.nsg13_lv_pmos[gm]
let ota_in = v(xcmfb.sense)
let ota_ref = v(xcmfb.ref)
let vcm_load_ua = -1e6 * i(vvcm)
let supply_ua = -1e6 * i(vvdd)
echo "if_cm = $&if_cm"
echo "if_diff_mv = $&if_diff_mv"
echo "vctrl = $&vctrl"
echo "vov_load_pmos = $&vov_load_pmos"
echo "rs_drop = $&rs_drop"
echo "id_pmos_ma = $&id_pmos_ma"
echo "gm_load_ms = $&gm_load_ms"
echo "margin_load_pmos = $&margin_load_pmos"
echo "margin_ota_out_n = $&margin_ota_out_n"
echo "margin_ota_out_p = $&margin_ota_out_p"
echo "margin_ota_tail = $&margin_ota_tail"
echo "rl_share = $&rl_share"
echo "pmos_share = $&pmos_share"
echo "ota_in = $&ota_in"
echo "ota_ref = $&ota_ref"
echo "vcm_load_ua = $&vcm_load_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
