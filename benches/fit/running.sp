falmix fit: operating point with the LO running and the loop closed

.include setup.spice
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_on=1 lo_hz=2.0e9

* Close the loop and the LO path, load the pins with the next stage
VLINK VCTRLA VCTRL 0
VLOBP LOBP LOQP 0
VLOBN LOBN LOQN 0
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k

.options method=gear reltol=1e-4
.save v(IFP) v(IFN) v(VCTRL)

* Settle 300 ns, then average over two 50 ns halves (100 LO cycles each)
.tran 10p 400n 290n 10p

.control
run
let ifcm = (v(IFP) + v(IFN)) / 2
let vctrl = v(VCTRL)
let ifdiff = v(IFP) - v(IFN)
meas tran vctrl_early avg vctrl from=300n to=350n
meas tran vctrl_late avg vctrl from=350n to=400n
meas tran ifcm_early avg ifcm from=300n to=350n
meas tran ifcm_late avg ifcm from=350n to=400n
meas tran ifdiff_late avg ifdiff from=350n to=400n
echo "running_vctrl = $&vctrl_late"
echo "running_if_cm = $&ifcm_late"
echo "running_if_diff = $&ifdiff_late"
let vctrl_drift = vctrl_late - vctrl_early
let ifcm_drift = ifcm_late - ifcm_early
echo "running_vctrl_drift = $&vctrl_drift"
echo "running_if_cm_drift = $&ifcm_drift"
.endc
.end
