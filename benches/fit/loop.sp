falmix fit: common-mode loop gain and IF pin capacitance, quad in one static state

.include setup.spice
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_on=0 lo_hz=2.0e9

* Quad held with LOQP high, 0.3 V either side of VQG
BLOQP LOQP 0 V=v(VQG) + 0.3
BLOQN LOQN 0 V=v(VQG) - 0.3

* Next stage
CNEXTP IFP 0 1p
CNEXTN IFN 0 1p
RNEXT IFP IFN 20k

* Double injection at the loop break, and a differential current into the IF pins
VZ VCTRL VCTRLA DC 0 AC 0
IZ 0 VCTRL DC 0 AC 0
IDIF IFN IFP DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

* Voltage run, current run, then the pin impedance
alter VZ ac = 1
ac dec 20 1k 1g
alter VZ ac = 0
alter IZ ac = 1
ac dec 20 1k 1g
alter IZ ac = 0
alter IDIF ac = 1
ac lin 1 50meg 50meg

* Combine the injections into the loop gain
setplot ac2
let tv = -ac1.v(vctrla) / ac1.v(vctrl)
let ti = ac2.i(vz) / (1 - ac2.i(vz))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.dat loop_re loop_im

* Pin capacitance beyond the next stage's 1 pF
setplot ac3
let admittance = 2 / (v(IFP) - v(IFN))
let pin_cap = imag(admittance) / (2 * pi * 50e6) - 1e-12
echo "pin_cap = $&pin_cap"
.endc
.end
