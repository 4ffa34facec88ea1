falmix trim step and range with the common-mode loop closed

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcm=0.7 iref=20u
.include ../build/spice/core.spice
.include ../build/xschem/rfin.spice
.include ../build/xschem/lobuf.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../spice/falmix.spice

* No RF, LO sources at their zero crossing
.param rf1_dbm=-200 rf1_hz=2.05e9 rf2_on=0 rf2_dbm=-200 rf2_hz=2.0e9 lo_hz=2.0e9
.include fixture.spice

* Test currents into the IF pins, 0.5 A each in the AC analysis (IFN turned to 180 deg for differential)
IINJP 0 IFP dc 0 ac 0.5
IINJN 0 IFN dc 0 ac 0.5

.control
* Take the operating point at code 15
op

* Sum the supply current of the rest of the mixer from its schematic devices
let bias_ua = abs(@n.xdut.xbias.xmp0.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[ids])
let bias_ua = bias_ua + abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids])
let bias_ua = bias_ua + abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmp5.nsg13_lv_pmos[ids])
let bias_ua = (bias_ua + abs(@n.xdut.xbias.xmp6.nsg13_lv_pmos[ids])) * 1e6
* The LO buffer's rppd loads carry exactly its tail current, which the tail device gives
let lobuf_ua = abs(@n.xdut.xlobuf.xmt.nsg13_lv_nmos[ids]) * 1e6
let cmfb_ua = (abs(@n.xdut.xcmfb.xm3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcmfb.xm4.nsg13_lv_pmos[ids])) * 1e6
let iref_ua = @IREF[dc] * 1e6
let supply = -i(VDD) * 1e3
let rest = (bias_ua + lobuf_ua + cmfb_ua + iref_ua) * 1e-3
let core = supply - rest
let vctrl = v(xdut.VCTRL)
echo "supply_ma = $&supply"
echo "rest_ma = $&rest"
echo "core_supply_ma = $&core"
echo "vctrl_v = $&vctrl"

* Set each code on the trim pins
setplot const
let vdd_level = op1.v(VDD)

foreach text 0 15 16 31
  let code = $text
  let bit4 = floor(code / 16)
  let level = vdd_level * bit4
  alter VTRIM4 dc = $&level
  let level = vdd_level * (floor(code / 8) - 2 * bit4)
  alter VTRIM3 dc = $&level
  let level = vdd_level * (floor(code / 4) - 2 * floor(code / 8))
  alter VTRIM2 dc = $&level
  let level = vdd_level * (floor(code / 2) - 2 * floor(code / 4))
  alter VTRIM1 dc = $&level
  let level = vdd_level * (code - 2 * floor(code / 2))
  alter VTRIM0 dc = $&level
  echo "running code $text"

  * Common-mode current, then the same current differential
  op
  alter @IINJN[acphase] = 0
  ac lin 1 400k 400k
  let part = real(v(IFP) - v(IFN))
  set cm_re = "$&part"
  let part = imag(v(IFP) - v(IFN))
  set cm_im = "$&part"
  alter @IINJN[acphase] = 180
  ac lin 1 400k 400k
  let part = real(v(IFP) - v(IFN))
  set dm_re = "$&part"
  let part = imag(v(IFP) - v(IFN))
  set dm_im = "$&part"

  * Fraction of the common-mode current that turns differential
  setplot const
  let norm = $dm_re ^ 2 + $dm_im ^ 2
  let leak_re_$text = ($cm_re * $dm_re + $cm_im * $dm_im) / norm
  let leak_im_$text = ($cm_im * $dm_re - $cm_re * $dm_im) / norm
  let re_pct = 100 * leak_re_$text
  let im_pct = 100 * leak_im_$text
  echo "leak_re_code$text = $&re_pct"
  echo "leak_im_code$text = $&im_pct"
end

* Step and range along the range's own direction, so that a reversed step reads negative
let range_re = leak_re_31 - leak_re_0
let range_im = leak_im_31 - leak_im_0
let range = 100 * sqrt(range_re ^ 2 + range_im ^ 2)
let step = 1e4 * ((leak_re_16 - leak_re_15) * range_re + (leak_im_16 - leak_im_15) * range_im) / range
let mean_step = range / 31
let balanced = 100 * sqrt(leak_re_15 ^ 2 + leak_im_15 ^ 2)
echo "trim_step_pct = $&step"
echo "trim_mean_step_pct = $&mean_step"
echo "trim_range_pct = $&range"
echo "trim_balanced_pct = $&balanced"
.endc
.end
