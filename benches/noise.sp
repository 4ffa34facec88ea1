falmix DSB noise figure estimate at 500 kHz

* Estimate, not a periodic noise analysis: the quad is frozen in one LO state and .noise runs at
* 500 kHz and 20 MHz. At RF the gm gates see the 100 ohm source and the 100 ohm termination in
* parallel, which the bench gives as 25 ohm a side at 290 K. White noise keeps its power through
* the +/-1 switching while each sideband converts at 2/pi, so F_DSB is taken as F * pi^2/8.
* The frozen quad would pass the gm pair's flicker noise straight to the IF, where the running
* mixer moves it to the LO harmonics, so the post takes every source ahead of the quad at its
* 20 MHz level and every source behind it at 500 kHz. nf_frozen_db is the all-500 kHz figure.
* The kit's rppd and rsil make thermal noise in .noise: a 400 kohm rppd over a 750 ohm rsil gave
* 3.51 nV/rtHz against 3.52 nV/rtHz from 4kT(R1||R2).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.7
.include ../build/spice/core.spice
.include ../build/xschem/lobuf.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice

.include frozen.spice
VZ VCTRLB VCTRLA 0

* Differential drive at the gm gates: v(GP) - v(GN) = 2 vin, and the source EMF is 4 vin
VIN NP VB DC 0 AC 1
EIN NN VB NP VB -1
RGP NP GP 25 temp=16.85
RGN NN GN 25 temp=16.85

* One summary point a frequency gives every source its own output density
.noise v(IFP, IFN) VIN lin 2 500k 20Meg 1

.control
run
setplot noise1

* Source share in vin terms is k T0 100 / 4
let source = 1.380649e-23 * 290 * 25
let frozen = inoise_spectrum^2 / source
let nf = 10 * log10(frozen * pi^2 / 8)
let nf_500k = nf[0]
let nf_20meg = nf[1]
echo "nf_frozen_db = $&nf_500k"
echo "nf_dsb_20meg_db = $&nf_20meg"

* Every source's share at the IF, for the running-mixer split in the post
set filetype=ascii
write noise.raw
.endc
.end
