falmix fit: switching pairs against a DC gate voltage

.include setup.spice
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_on=0 lo_hz=2.0e9

* Hold VCTRL and the IF pins, drive the quad gates about VQG
VHOLD VCTRL 0 {vctrl}
VHP IFP 0 {if_cm}
VHN IFN 0 {if_cm}
VGATE GATE 0 0
VOFF GOFF 0 0
BLOQP LOQP 0 V=v(VQG) + v(GATE)/2 - v(GOFF)
BLOQN LOQN 0 V=v(VQG) - v(GATE)/2 - v(GOFF)

* Unbalance the gm sides by moving their gates apart through rfin's 50 ohm, with no net
* current into VB
IUNP 0 GP 0
IUNN GN 0 0

.control
set wr_singlescale
set wr_vecnames

* Balanced, then the XP side raised, then the XN side raised
dc VGATE -0.8 0.8 10m
alter IUNP dc = 1m
alter IUNN dc = 1m
dc VGATE -0.8 0.8 10m
alter IUNP dc = -1m
alter IUNN dc = -1m
dc VGATE -0.8 0.8 10m

* Load current alone, with the quad turned off
alter IUNP dc = 0
alter IUNN dc = 0
alter VOFF dc = 2
op
let load_current = i(VHP) + i(VHN)
echo "load_current = $&load_current"
setplot dc3

let diff1 = dc1.i(VHN) - dc1.i(VHP)
let sum1 = -dc1.i(VHP) - dc1.i(VHN)
let diff2 = dc2.i(VHN) - dc2.i(VHP)
let sum2 = -dc2.i(VHP) - dc2.i(VHN)
let diff3 = dc3.i(VHN) - dc3.i(VHP)
let sum3 = -dc3.i(VHP) - dc3.i(VHN)
let gate = dc1.v(GATE)
wrdata quad.dat diff1 sum1 diff2 sum2 diff3 sum3
.endc
.end
