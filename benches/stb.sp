falmix CMFB loop gain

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

* Double injection at the break: voltage run, then current run
VZ VCTRLB VCTRLA DC 0 AC 0
IZ 0 VCTRLB DC 0 AC 0

.control
* Quad balanced at VQG with the LO stopped: voltage run (ac1), current run (ac2)
alter VZ ac = 1
alter IZ ac = 0
ac dec 40 1k 10g
alter VZ ac = 0
alter IZ ac = 1
ac dec 40 1k 10g

* Combine the two injections into the loop gain
let tv = -ac1.v(vctrla) / ac1.v(vctrlb)
let ti = ac2.i(vz) / (1 - ac2.i(vz))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let phase = 180 / pi * cph(loop)
let lever = 180 / pi * cph(loop / (1 + loop))

* Crossover, margin and the angle at 400 kHz
meas ac ugf when loop_db=0 fall=1
meas ac cross find phase when loop_db=0 fall=1
meas ac angle find lever at=400k
meas ac dc_gain find loop_db at=1k
let pm = 180 + cross
let lever_abs = abs(angle)
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "lever_deg = $&lever_abs"
echo "loop_dc_db = $&dc_gain"
.endc
.end
