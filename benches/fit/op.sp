falmix fit: operating point with the loop closed

.include setup.spice
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_on=0 lo_hz=2.0e9

* Close the loop and the LO path, load the pins with the next stage
VLINK VCTRLA VCTRL 0
VLOBP LOBP LOQP 0
VLOBN LOBN LOQN 0
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k

.control
op
let ifcm = (v(IFP) + v(IFN)) / 2
let vctrl = v(VCTRL)
let vqg = v(VQG)
echo "op_vctrl = $&vctrl"
echo "op_vqg = $&vqg"
echo "op_if_cm = $&ifcm"
.endc
.end
