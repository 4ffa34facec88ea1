falmix LO buffer and bias bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/bias.spice
.include ../../build/xschem/lobuf.spice

.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4

* Supply each block through its own ammeter
Vdd vdd 0 {vdd}
Vddb vdd vddb 0
Vddl vdd vddl 0
Vssl vssl 0 0

* Feed the reference from the bias rail
Iref vddb iref 20u

xbias vddb 0 iref vb vqg vlb vba nblo nbota 0 bias
xlobuf vddl vssl lop lon loqp loqn vlb vqg nblo lobuf

* Drive 0 dBm from 2 x 50 ohm
Vlop lsp 0 sin(0 0.4472 2g)
Vlon lsn 0 sin(0 -0.4472 2g)
Rsp lsp lop 50
Rsn lsn lon 50

* Load with the quad gates and wire
Vquadx qx 0 0.35
Vquadd qd 0 0.7
xq1 qd loqp qx 0 sg13_lv_nmos w=24u l=0.13u ng=8
xq2 qd loqn qx 0 sg13_lv_nmos w=24u l=0.13u ng=8
xq3 qd loqn qx 0 sg13_lv_nmos w=24u l=0.13u ng=8
xq4 qd loqp qx 0 sg13_lv_nmos w=24u l=0.13u ng=8
Cwp loqp 0 10f
Cwn loqn 0 10f

* Load VB with the gm pair through 50 ohm
Rgp vb gp 50
Rgn vb gn 50
Vxp xp 0 0.35
Vxn xn 0 0.35
xgp xp gp 0 0 sg13_lv_nmos w=60u l=0.2u ng=12
xgn xn gn 0 0 sg13_lv_nmos w=60u l=0.2u ng=12

* Load VBA with one PDHC device through 50 kohm
Rba vba ba 50k
Vpd pd 0 0.35
xpd pd ba 0 0 sg13_lv_nmos w=24u l=0.2u ng=16

* Load NBOTA with the two OTA tail units
Vot ot 0 0.4
xot1 ot nbota 0 0 sg13_lv_nmos w=2u l=1u ng=1
xot2 ot nbota 0 0 sg13_lv_nmos w=2u l=1u ng=1

.save v(xlobuf.gp) v(xlobuf.gn) v(vb) v(vqg) v(vlb) v(vba) v(nbota) v(nblo) v(loqp) v(loqn) v(xlobuf.tail)
+ i(vddb) i(vddl) i(vssl) i(vxp) i(vxn) i(vpd) i(vot)

.control
echo "lobias: operating point"
op
* The lobuf tail is the only DC path from its VSS pin
let lobuf_tail_static = i(vssl)
let bias_idd_static = i(vddb)
print lobuf_tail_static bias_idd_static

echo "lobias: 30 ns transient with the LO at 2 GHz"
tran 2p 30n 0
let gm_p = -i(vxp)
let gm_n = -i(vxn)
let pdhc = -i(vpd)
let ota = -i(vot)
let lodiff = v(loqp) - v(loqn)
let indiff = v(xlobuf.gp) - v(xlobuf.gn)
let lo_sin = lodiff * sin(2 * pi * 2e9 * time)
let lo_cos = lodiff * cos(2 * pi * 2e9 * time)

* Average the bias figures over the last 10 ns
meas tran vb avg v(vb) from=20n to=30n
meas tran vqg avg v(vqg) from=20n to=30n
meas tran vlb avg v(vlb) from=20n to=30n
meas tran vba avg v(vba) from=20n to=30n
meas tran nbota avg v(nbota) from=20n to=30n
meas tran nblo avg v(nblo) from=20n to=30n
meas tran gm_p_current avg gm_p from=20n to=30n
meas tran gm_n_current avg gm_n from=20n to=30n
meas tran pdhc_current avg pdhc from=20n to=30n
meas tran ota_tail_current avg ota from=20n to=30n
meas tran lobuf_tail avg i(vssl) from=20n to=30n
meas tran lobuf_tail_vds avg v(xlobuf.tail) from=20n to=30n
meas tran lobuf_idd avg i(vddl) from=20n to=30n
meas tran bias_idd avg i(vddb) from=20n to=30n

* Take the LO swing over the last ten periods
meas tran lo_max max lodiff from=25n to=30n
meas tran lo_min min lodiff from=25n to=30n
meas tran loqp_dc avg v(loqp) from=25n to=30n
meas tran in_max max indiff from=25n to=30n
meas tran in_min min indiff from=25n to=30n
let lo_swing_peak_diff = (lo_max - lo_min) / 2
let lo_input_peak_diff = (in_max - in_min) / 2
print lo_swing_peak_diff lo_input_peak_diff

* Project the swing on the 2 GHz fundamental
meas tran lo_sin_avg avg lo_sin from=25n to=30n
meas tran lo_cos_avg avg lo_cos from=25n to=30n
let lo_fundamental_peak_diff = 2 * sqrt(lo_sin_avg^2 + lo_cos_avg^2)
print lo_fundamental_peak_diff
.endc
.end
