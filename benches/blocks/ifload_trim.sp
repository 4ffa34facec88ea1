IF load balance trim
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/load.spice
.include ../../build/xschem/cmfb.spice
.param vdd=1.2
.param vcm=0.7
.temp 27
.options method=gear reltol=1e-4

* set supply, reference and the balanced trim code 15
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vt4 trim4 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 {vdd}
vt1 trim1 0 {vdd}
vt0 trim0 0 {vdd}

* bias the OTA tail as the bias block does
ibias vdd nbota 2.5u
xdiode nbota nbota 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* place the blocks
xload vdd 0 ifp ifn vctrl trim4 trim3 trim2 trim1 trim0 load
xcmfb vdd 0 ifp ifn vcm vctrl nbota cmfb

* stand in for the quad and load with the next stage
isinkp ifp 0 1.5m
isinkn ifn 0 1.5m
cnextp ifp 0 1p
cnextn ifn 0 1p
rnext ifp ifn 20k

* hold the IF pins of a second load to read each side's PMOS transconductance
xheld vdd 0 ifph ifnh vctrlh trim4 trim3 trim2 trim1 trim0 load
vholdp ifph 0 {vcm}
vholdn ifnh 0 {vcm}
vctrlh vctrlh 0 0.6 ac 1

.control
* keep results in the constant plot so that they outlive each analysis
setplot const
let offset_mv = vector(32)
let share_pct = vector(32)

* drive the second load at the loop's VCTRL for code 15
op
setplot const
let vctrl15 = op1.v(vctrl)
let vdd_level = op1.v(vdd)
alter vctrlh dc = vctrl15
echo "vctrl15 = $&vctrl15"

let k = 0
while k < 32
  let code = k
  let bit4 = floor(code / 16)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  let level = bit4 * vdd_level
  alter vt4 dc = level
  let level = bit3 * vdd_level
  alter vt3 dc = level
  let level = bit2 * vdd_level
  alter vt2 dc = level
  let level = bit1 * vdd_level
  alter vt1 dc = level
  let level = bit0 * vdd_level
  alter vt0 dc = level
  echo "running code $&code"
  op
  let offset_now = 1e3 * (v(ifp) - v(ifn))
  set offset_text = "$&offset_now"
  ac lin 1 400k 400k
  let share_now = 100 * (mag(i(vholdp)) / mag(i(vholdn)) - 1)
  set share_text = "$&share_now"
  setplot const
  let offset_mv[k] = $offset_text
  let share_pct[k] = $share_text
  echo "code $&code offset_mv = $offset_text share_pct = $share_text"
  let k = k + 1
end

* reduce the 32 codes to LSB, step spread and range
let lsb_pct = (share_pct[16] - share_pct[14]) / 2
let lsb_offset_mv = (offset_mv[16] - offset_mv[14]) / 2
let steps = share_pct[1,31] - share_pct[0,30]
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let range_up_pct = share_pct[31] - share_pct[15]
let range_down_pct = share_pct[15] - share_pct[0]
let balance15_pct = share_pct[15]
let offset15_mv = offset_mv[15]
echo "lsb_pct = $&lsb_pct"
echo "lsb_offset_mv = $&lsb_offset_mv"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "range_up_pct = $&range_up_pct"
echo "range_down_pct = $&range_down_pct"
echo "balance15_pct = $&balance15_pct"
echo "offset15_mv = $&offset15_mv"
.endc
.end
