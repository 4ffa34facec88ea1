falmix model: two-tone at 2.0000 and 2.0004 GHz, LO 1.9995 GHz

.include setup.spice
.param rf1_hz=2.0e9 rf2_on=1 rf2_hz=2.0004e9 lo_hz=1.9995e9
.include fixture.spice

* Tight Newton tolerance with the step set by the maximum alone: at reltol=1e-4 the product
* of RF and LO in the model leaves a spurious IM3 floor near -73 dBc
.options method=gear reltol=1e-6 trtol=1e4
.save v(IFP) v(IFN) v(RFSP) v(RFSN)

* Settle 0.5 us, then a 10 us window (bins of 100 kHz)
.tran 10p 10.6u 0.5u 15p

.control
set wr_singlescale
set wr_vecnames
run
let ifd = v(IFP) - v(IFN)
let emf = v(RFSP) - v(RFSN)
wrdata twotone.dat ifd emf
.endc
.end
