falmix fit: IF pin currents against the IF voltage with the LO running

.include setup.spice
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_on=1 lo_hz=2.0e9

* Hold VCTRL at its operating point, the loop is the model's own
VHOLD VCTRL 0 {vctrl}
VLOBP LOBP LOQP 0
VLOBN LOBN LOQN 0

* Step the IF pins in 10 ns segments: 15 differential levels of -0.7 to 0.7 V, then 20 mV of
* common mode either way; each segment is read over its last 5 ns (10 LO cycles)
VHP IFP 0 PWL(0 {vcm} 30n {vcm} 31n {vcm-0.350} 40n {vcm-0.350}
+ 41n {vcm-0.300} 50n {vcm-0.300} 51n {vcm-0.250} 60n {vcm-0.250}
+ 61n {vcm-0.200} 70n {vcm-0.200} 71n {vcm-0.150} 80n {vcm-0.150}
+ 81n {vcm-0.100} 90n {vcm-0.100} 91n {vcm-0.050} 100n {vcm-0.050}
+ 101n {vcm+0.000} 110n {vcm+0.000} 111n {vcm+0.050} 120n {vcm+0.050}
+ 121n {vcm+0.100} 130n {vcm+0.100} 131n {vcm+0.150} 140n {vcm+0.150}
+ 141n {vcm+0.200} 150n {vcm+0.200} 151n {vcm+0.250} 160n {vcm+0.250}
+ 161n {vcm+0.300} 170n {vcm+0.300} 171n {vcm+0.350} 180n {vcm+0.350}
+ 181n {vcm+0.020} 190n {vcm+0.020} 191n {vcm-0.020} 200n {vcm-0.020})
VHN IFN 0 PWL(0 {vcm} 30n {vcm} 31n {vcm+0.350} 40n {vcm+0.350}
+ 41n {vcm+0.300} 50n {vcm+0.300} 51n {vcm+0.250} 60n {vcm+0.250}
+ 61n {vcm+0.200} 70n {vcm+0.200} 71n {vcm+0.150} 80n {vcm+0.150}
+ 81n {vcm+0.100} 90n {vcm+0.100} 91n {vcm+0.050} 100n {vcm+0.050}
+ 101n {vcm+0.000} 110n {vcm+0.000} 111n {vcm-0.050} 120n {vcm-0.050}
+ 121n {vcm-0.100} 130n {vcm-0.100} 131n {vcm-0.150} 140n {vcm-0.150}
+ 141n {vcm-0.200} 150n {vcm-0.200} 151n {vcm-0.250} 160n {vcm-0.250}
+ 161n {vcm-0.300} 170n {vcm-0.300} 171n {vcm-0.350} 180n {vcm-0.350}
+ 181n {vcm+0.020} 190n {vcm+0.020} 191n {vcm-0.020} 200n {vcm-0.020})

.options method=gear reltol=1e-4
.save i(VHP) i(VHN)
.tran 15p 200n 0 15p

.control
set wr_singlescale
set wr_vecnames
run
let drawn_p = -i(VHP)
let drawn_n = -i(VHN)
wrdata ifsweep.dat drawn_p drawn_n
.endc
.end
