falmix fit: share of the load PMOS transconductance on the IFP side at every trim code

.include setup.spice
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.06e9 lo_on=0 lo_hz=2.0e9

* Hold the IF pins at the common mode and step VCTRL about its operating point
VHOLD VCTRL 0 {vctrl}
VLOBP LOBP LOQP 0
VLOBN LOBN LOQN 0
VHP IFP 0 {if_cm}
VHN IFN 0 {if_cm}

.control
let vlow = vctrl - 2.5m
let vhigh = vctrl + 2.5m
let code = 0
while code < 32
  let bit4 = floor(code / 16)
  let level4 = vdd * bit4
  let level3 = vdd * (floor(code / 8) - 2 * bit4)
  let level2 = vdd * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = vdd * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = vdd * (code - 2 * floor(code / 2))
  alter VTRIM4 dc = $&level4
  alter VTRIM3 dc = $&level3
  alter VTRIM2 dc = $&level2
  alter VTRIM1 dc = $&level1
  alter VTRIM0 dc = $&level0
  dc VHOLD $&vlow $&vhigh 2.5m
  let last = length(i(VHP)) - 1
  let span = 2.5m * last
  let gp = (i(VHP)[$&last] - i(VHP)[0]) / span
  let gn = (i(VHN)[$&last] - i(VHN)[0]) / span
  echo "share_code $&code $&gp $&gn"
  let code = code + 1
end
.endc
.end
