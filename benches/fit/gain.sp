falmix fit: transistor conversion gain at 50 MHz IF

* Defaults ahead of the setup, so that a level in the setup overrides them: ngspice keeps the last .param
.param rf1_dbm=-30 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_on=1 lo_hz=2.0e9
.include setup.spice

* Close the loop and the LO path, load the pins with the next stage
VLINK VCTRLA VCTRL 0
VLOBP LOBP LOQP 0
VLOBN LOBN LOQN 0
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k

.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(RFP) v(RFN)

* Settle 0.3 us, then a 200 ns window
.tran 10p 0.51u 0.29u 10p

.control
set wr_singlescale
set wr_vecnames
run
let ifd = v(IFP) - v(IFN)
let rfd = v(RFP) - v(RFN)
wrdata gain.dat ifd rfd
.endc
.end
