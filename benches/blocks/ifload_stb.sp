IF load and CMFB loop stability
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
xload vdd 0 ifp ifn vctrl_load trim4 trim3 trim2 trim1 trim0 load
xcmfb vdd 0 ifp ifn vcm vctrl_ota nbota cmfb

* break the loop at VCTRL for voltage and current injection
vprobe vctrl_load vctrl_ota dc 0 ac 0
iprobe 0 vctrl_load dc 0 ac 0

* stand in for the quad and load with the next stage
isinkp ifp 0 1.5m
isinkn ifn 0 1.5m
cnextp ifp 0 1p
cnextn ifn 0 1p
rnext ifp ifn 20k

.control
echo "running voltage injection"
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 2g
let vfwd = v(vctrl_load)
let vret = v(vctrl_ota)
echo "running current injection"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 2g
let iprb = i(vprobe)

* combine both injections into the loop gain (Tian's double injection)
let tv = -ac1.vret / ac1.vfwd
let ti = iprb / (1 - iprb)
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loopgain)
let loop_phase = 180 / pi * cph(loopgain)
let lever = loopgain / (1 + loopgain)
let lever_phase = 180 / pi * cph(lever)

meas ac dc_gain_db find loop_db at=1k
meas ac ugf_hz when loop_db=0 cross=1
meas ac phase_at_ugf find loop_phase when loop_db=0 cross=1
let pm_deg = 180 + phase_at_ugf
meas ac lever_deg_400k find lever_phase at=400k
let lever_db = db(lever)
meas ac lever_db_400k find lever_db at=400k
echo "pm_deg = $&pm_deg"
.endc
.end
