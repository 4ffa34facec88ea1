falmix check: transistor two-tone for IIP2 at one trim code

.include setup.spice
.param rf2_on=1 lo_on=1

* Close the loop and the LO path, load the pins with the next stage
VLINK VCTRLA VCTRL 0
VLOBP LOBP LOQP 0
VLOBN LOBN LOQN 0
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k

.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(RFSP) v(RFSN) v(VCTRL)

* Settle, then the coherent window
.tran 10p {stop} {save_from} 15p

.control
set wr_singlescale
set wr_vecnames
run
let ifd = v(IFP) - v(IFN)
let emf = v(RFSP) - v(RFSN)
let ifcm = (v(IFP) + v(IFN)) / 2
let vctrl = v(VCTRL)
wrdata iip2.dat ifd emf ifcm vctrl
.endc
.end
