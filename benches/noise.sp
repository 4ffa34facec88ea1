falmix DSB noise figure estimate at 500 kHz

* Estimate, not a periodic noise analysis: the quad is frozen in one LO state and .noise runs at
* 500 kHz, 20 MHz and 2 GHz. The RF input blocks the source below a few hundred MHz, so sources
* ahead of the quad are compared with the source at 2 GHz, and the source's 2 GHz output is carried
* to the IF by the ratio of the gm pair's white noise at 20 MHz and 2 GHz. Sources behind the quad
* are taken at 500 kHz. White noise keeps its power through the +/-1 switching while each sideband
* converts at 2/pi, so F_DSB is taken as F * pi^2/8. The kit's rppd and rsil make thermal noise in
* .noise: a 400 kohm rppd over a 750 ohm rsil gave 3.51 nV/rtHz against 3.52 nV/rtHz from
* 4kT(R1||R2).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.7 iref=20u
.include ../build/spice/core.spice
.include ../build/xschem/rfin.spice
.include ../build/xschem/lobuf.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice

* RF input from the 100 ohm differential source at 290 K
VIN NP 0 DC 0 AC 1
EIN NN 0 NP 0 -1
RSRCP NP RFP 50 temp=16.85
RSRCN NN RFN 50 temp=16.85
xrfin RFP RFN GP GN VB 0 rfin

.include stopped.spice
VZ VCTRLB VCTRLA 0

* Freeze the quad in one LO state, 0.3 V either side of VQG
BLOQP LOQP 0 V=v(VQG) + 0.3
BLOQN LOQN 0 V=v(VQG) - 0.3

.control
* IF and white points, then the RF point
noise v(IFP, IFN) VIN lin 2 500k 20Meg 1
noise v(IFP, IFN) VIN lin 1 2G 2G 1

* Every source's share at the IF for the post
set filetype=ascii
setplot noise1
write noise.raw
setplot noise3
write noise_rf.raw
.endc
.end
