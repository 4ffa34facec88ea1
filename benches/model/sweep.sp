falmix model: one tone at 2.05 GHz, LO 2.0 GHz, stepped in power

.include setup.spice
.param rf1_dbm=-30 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_hz=2.0e9
.include fixture.spice

* Tight Newton tolerance with the step set by the maximum alone: at reltol=1e-4 the product
* of RF and LO in the model leaves a spurious IM3 floor near -73 dBc
.options method=gear reltol=1e-6 trtol=1e4
.save v(IFP) v(IFN) v(RFP) v(RFN)

.control
set wr_singlescale
set wr_vecnames

* Step the tone from -30 to +4 dBm in 2 dB steps; the gain reads the -30 dBm run
foreach level -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4
  alterparam rf1_dbm = $level
  reset
  tran 10p 0.51u 0.29u 10p
  let ifd = v(IFP) - v(IFN)
  let rfd = v(RFP) - v(RFN)
  wrdata sweep_{$level}.dat ifd rfd
end
.endc
.end
