falmix fit: IF pin currents against the IF voltage with the LO running

.include setup.spice
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_on=1 lo_hz=2.0e9

* Hold VCTRL at its operating point, the loop is the model's own
VHOLD VCTRL 0 {vctrl}
VLOBP LOBP LOQP 0
VLOBN LOBN LOQN 0

* Step the IF pins in 10 ns segments: 15 differential levels of -0.42 to 0.42 V, then 20 mV of
* common mode either way; each segment is read over its last 5 ns (10 LO cycles)
VHP IFP 0 PWL(0 {if_cm} 30n {if_cm} 31n {if_cm-0.210} 40n {if_cm-0.210}
+ 41n {if_cm-0.180} 50n {if_cm-0.180} 51n {if_cm-0.150} 60n {if_cm-0.150}
+ 61n {if_cm-0.120} 70n {if_cm-0.120} 71n {if_cm-0.090} 80n {if_cm-0.090}
+ 81n {if_cm-0.060} 90n {if_cm-0.060} 91n {if_cm-0.030} 100n {if_cm-0.030}
+ 101n {if_cm+0.000} 110n {if_cm+0.000} 111n {if_cm+0.030} 120n {if_cm+0.030}
+ 121n {if_cm+0.060} 130n {if_cm+0.060} 131n {if_cm+0.090} 140n {if_cm+0.090}
+ 141n {if_cm+0.120} 150n {if_cm+0.120} 151n {if_cm+0.150} 160n {if_cm+0.150}
+ 161n {if_cm+0.180} 170n {if_cm+0.180} 171n {if_cm+0.210} 180n {if_cm+0.210}
+ 181n {if_cm+0.020} 190n {if_cm+0.020} 191n {if_cm-0.020} 200n {if_cm-0.020})
VHN IFN 0 PWL(0 {if_cm} 30n {if_cm} 31n {if_cm+0.210} 40n {if_cm+0.210}
+ 41n {if_cm+0.180} 50n {if_cm+0.180} 51n {if_cm+0.150} 60n {if_cm+0.150}
+ 61n {if_cm+0.120} 70n {if_cm+0.120} 71n {if_cm+0.090} 80n {if_cm+0.090}
+ 81n {if_cm+0.060} 90n {if_cm+0.060} 91n {if_cm+0.030} 100n {if_cm+0.030}
+ 101n {if_cm-0.000} 110n {if_cm-0.000} 111n {if_cm-0.030} 120n {if_cm-0.030}
+ 121n {if_cm-0.060} 130n {if_cm-0.060} 131n {if_cm-0.090} 140n {if_cm-0.090}
+ 141n {if_cm-0.120} 150n {if_cm-0.120} 151n {if_cm-0.150} 160n {if_cm-0.150}
+ 161n {if_cm-0.180} 170n {if_cm-0.180} 171n {if_cm-0.210} 180n {if_cm-0.210}
+ 181n {if_cm+0.020} 190n {if_cm+0.020} 191n {if_cm-0.020} 200n {if_cm-0.020})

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
