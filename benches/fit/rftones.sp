falmix fit: two RF tones with the IF pins and VCTRL held

.include setup.spice
.param rf2_on=1 rf1_hz=2.05e9 rf2_hz=2.06e9 lo_on=1 lo_hz=2.0e9

* Hold VCTRL at its operating point and the IF pins if_offset either side of their common mode
VHOLD VCTRL 0 {vctrl}
VLOBP LOBP LOQP 0
VLOBN LOBN LOQN 0
VHP IFP 0 {if_cm + if_offset}
VHN IFN 0 {if_cm - if_offset}

.options method=gear reltol=1e-4
.save i(VHP) i(VHN) v(RFP) v(RFN) v(LOP) v(LON) v(LOQP) v(LOQN)

* Settle 150 ns, then a 100 ns window (bins of 10 MHz)
.tran 15p 250n 140n 15p

.control
set wr_singlescale
set wr_vecnames
run
let drawn_diff = i(VHN) - i(VHP)
let drawn_sum = -i(VHP) - i(VHN)
let rfd = v(RFP) - v(RFN)
let lo_pins = v(LOP) - v(LON)
let lo_gates = v(LOQP) - v(LOQN)
wrdata rftones.dat drawn_diff drawn_sum rfd lo_pins lo_gates
.endc
.end
