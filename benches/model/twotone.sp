falmix model: two-tone, frequencies and window from the setup

.include setup.spice
.param rf2_on=1
.include fixture.spice

* Tight Newton tolerance with the step set by the maximum alone: at reltol=1e-4 the product
* of RF and LO in the model leaves a spurious IM3 floor near -73 dBc
.options method=gear reltol=1e-6 trtol=1e4
.save v(IFP) v(IFN) v(RFSP) v(RFSN)

* Settle, then the coherent window
.tran 10p {stop} {save_from} 15p

.control
set wr_singlescale
set wr_vecnames
run
let ifd = v(IFP) - v(IFN)
let emf = v(RFSP) - v(RFSN)
let ifcm = (v(IFP) + v(IFN)) / 2
wrdata twotone.dat ifd emf ifcm
.endc
.end
