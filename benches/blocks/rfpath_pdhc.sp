rf path pdhc comparison bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../../build/xschem/rfin.spice
.include ../../build/xschem/gm.spice
.include ../../build/xschem/pdhc.spice
.include ../../build/xschem/quad.spice
.include ../../build/xschem/lobuf.spice
.include ../../build/xschem/bias.spice
* The held PDHC netlist and the corner decks are made by make rfpath-pdhc.
.include ../../build/blocks/pdhc_held.spice

.param ifcm=0.7 flo=2.0e9 f1=2.05e9 f2=2.06e9 ptone=-20
.param arf={sqrt(800*10**((ptone-30)/10))} alo={sqrt(0.8)}
.options method=gear reltol=1e-4

* RF path with the PDHC coupled to the opposite X nodes
.subckt path_coupled VDD RFP RFN LOP LON IFP IFN
iref VDD IREF 20u
xbias VDD 0 IREF VB VQG VLB VBA NBLO NBOTA 0 bias
xrfin RFP RFN GP GN VB 0 rfin
xgm GP GN XP XN 0 gm
xpdhc XP XN VBA 0 pdhc
xlobuf VDD 0 LOP LON LOQP LOQN VLB VQG NBLO lobuf
xquad XP XN LOQP LOQN IFP IFN 0 quad
.ends

* The same path with the PDHC gates held at VBA
.subckt path_held VDD RFP RFN LOP LON IFP IFN
iref VDD IREF 20u
xbias VDD 0 IREF VB VQG VLB VBA NBLO NBOTA 0 bias
xrfin RFP RFN GP GN VB 0 rfin
xgm GP GN XP XN 0 gm
xpdhc XP XN VBA 0 pdhc_held
xlobuf VDD 0 LOP LON LOQP LOQN VLB VQG NBLO lobuf
xquad XP XN LOQP LOQN IFP IFN 0 quad
.ends

vdd vdd 0 {vdd}

* Drive each path from its own 100 ohm sources, two tones and the LO
.subckt drive RFP RFN LOP LON
v1p s1p 0 sin(0 {arf/2} {f1})
v2p sp s1p sin(0 {arf/2} {f2})
v1n s1n 0 sin(0 {-arf/2} {f1})
v2n sn s1n sin(0 {-arf/2} {f2})
rsp sp RFP 50
rsn sn RFN 50
vlop lsp 0 sin(0 {alo/2} {flo})
vlon lsn 0 sin(0 {-alo/2} {flo})
rlp lsp LOP 50
rln lsn LON 50
.ends

xdc rfpc rfnc lopc lonc drive
xc vdd rfpc rfnc lopc lonc ifpc ifnc path_coupled
xdh rfph rfnh loph lonh drive
xh vdd rfph rfnh loph lonh ifph ifnh path_held

* Hold the IF pins and read their currents
* Each pin is held by 100 pF, and its current is read in 5 ohm to the DC source. The RC
* takes the LO harmonics out of the read current, because their interpolation error on
* the time grid would otherwise swamp the IM3 tones.
.subckt hold PIN SRC
cpin PIN 0 100p
rpin PIN SRC 5
.ends
xhpc ifpc spc hold
xhnc ifnc snc hold
xhph ifph sph hold
xhnh ifnh snh hold
vifpc spc 0 {ifcm}
vifnc snc 0 {ifcm}
vifph sph 0 {ifcm}
vifnh snh 0 {ifcm}

.save i(vifpc) i(vifnc) i(vifph) i(vifnh) v(rfpc) v(rfnc) v(rfph) v(rfnh)
.save v(xc.xp) v(xc.xn) v(xh.xp) v(xh.xn) v(xc.loqp) v(xc.loqn) v(xc.vb) v(xc.vba)
.save @n.xc.xpdhc.xm1a.nsg13_lv_nmos[ids] @n.xh.xpdhc.xm1a.nsg13_lv_nmos[ids]

.control

* Solve the operating point with the LO at its crossing
echo "rfpath_pdhc: operating point"
op
let vb_bias = v(xc.vb)
let vba_bias = v(xc.vba)
let gm_main = @n.xc.xgm.xm1.nsg13_lv_nmos[gm]
let id_main = @n.xc.xgm.xm1.nsg13_lv_nmos[ids]
let gmid_main = gm_main/id_main
let vdsat_main = @n.xc.xgm.xm1.nsg13_lv_nmos[vdss]
let id_aux = @n.xc.xpdhc.xm1a.nsg13_lv_nmos[ids]
let gmid_aux = @n.xc.xpdhc.xm1a.nsg13_lv_nmos[gm]/id_aux
echo "vb = $&vb_bias"
echo "vba = $&vba_bias"
echo "gm_main_current = $&id_main"
echo "gm_main = $&gm_main"
echo "gmid_main = $&gmid_main"
echo "vdsat_main = $&vdsat_main"
echo "pdhc_current_static = $&id_aux"
echo "gmid_aux = $&gmid_aux"

* Take the spec's -20 dBm tones, then -26 dBm where third order dominates
foreach level -20 -26
  set prefix = ""
  if $level = -26
    set prefix = "small_"
  end
  alterparam ptone = $level
  reset

  * Run both paths, settle 200 ns, then one coherent 100 ns window
  echo "rfpath_pdhc: two-tone, $level dBm a tone"
  tran 10p 300n 200n 10p
  linearize i(vifpc) i(vifnc) i(vifph) i(vifnh) v(rfpc) v(rfnc) v(xc.xp) v(xc.xn) v(xc.loqp) v(xc.loqn) @n.xc.xpdhc.xm1a.nsg13_lv_nmos[ids] @n.xh.xpdhc.xm1a.nsg13_lv_nmos[ids]
  let n = length(time) - 2
  let t = time[0,n]

  * Measure the held-pin X and LO levels of the coupled path
  let xp = v(xc.xp)
  let xn = v(xc.xn)
  let vx_mean = mean(xp[0,n] + xn[0,n])/2
  let vx_peak = vecmax(xp[0,n])
  let lqp = v(xc.loqp)
  let lqn = v(xc.loqn)
  let vlo = lqp[0,n] - lqn[0,n]
  let lo_swing = vecmax(abs(vlo))
  let iac = @n.xc.xpdhc.xm1a.nsg13_lv_nmos[ids]
  let iah = @n.xh.xpdhc.xm1a.nsg13_lv_nmos[ids]
  let pdhc_mean_coupled = mean(iac[0,n])
  let pdhc_mean_held = mean(iah[0,n])
  echo "{$prefix}vx_mean = $&vx_mean"
  echo "{$prefix}vx_peak = $&vx_peak"
  echo "{$prefix}lo_swing = $&lo_swing"
  echo "{$prefix}coupled_pdhc_mean = $&pdhc_mean_coupled"
  echo "{$prefix}held_pdhc_mean = $&pdhc_mean_held"

  * Take the tones from each path's IF current
  let ptone = $level
  let rfp = v(rfpc)
  let rfn = v(rfnc)
  let vrf = rfp[0,n] - rfn[0,n]
  let arfpin = 2*sqrt(mean(vrf*cos(2*pi*2.05e9*t))^2 + mean(vrf*sin(2*pi*2.05e9*t))^2)
  let ipc = i(vifpc)
  let inc = i(vifnc)
  let iph = i(vifph)
  let inh = i(vifnh)
  let ic = ipc[0,n] - inc[0,n]
  let ih = iph[0,n] - inh[0,n]
  let c40 = 2*sqrt(mean(ic*cos(2*pi*40e6*t))^2 + mean(ic*sin(2*pi*40e6*t))^2)
  let c50 = 2*sqrt(mean(ic*cos(2*pi*50e6*t))^2 + mean(ic*sin(2*pi*50e6*t))^2)
  let c60 = 2*sqrt(mean(ic*cos(2*pi*60e6*t))^2 + mean(ic*sin(2*pi*60e6*t))^2)
  let c70 = 2*sqrt(mean(ic*cos(2*pi*70e6*t))^2 + mean(ic*sin(2*pi*70e6*t))^2)
  let h40 = 2*sqrt(mean(ih*cos(2*pi*40e6*t))^2 + mean(ih*sin(2*pi*40e6*t))^2)
  let h50 = 2*sqrt(mean(ih*cos(2*pi*50e6*t))^2 + mean(ih*sin(2*pi*50e6*t))^2)
  let h60 = 2*sqrt(mean(ih*cos(2*pi*60e6*t))^2 + mean(ih*sin(2*pi*60e6*t))^2)
  let h70 = 2*sqrt(mean(ih*cos(2*pi*70e6*t))^2 + mean(ih*sin(2*pi*70e6*t))^2)

  * Undo the RC of the pin hold at each tone
  let tau = 5*100e-12
  let k40 = sqrt(1 + (2*pi*40e6*tau)^2)
  let k50 = sqrt(1 + (2*pi*50e6*tau)^2)
  let k60 = sqrt(1 + (2*pi*60e6*tau)^2)
  let k70 = sqrt(1 + (2*pi*70e6*tau)^2)
  let c40 = c40*k40
  let c50 = c50*k50
  let c60 = c60*k60
  let c70 = c70*k70
  let h40 = h40*k40
  let h50 = h50*k50
  let h60 = h60*k60
  let h70 = h70*k70

  * Refer the worse IM3 side of each path to the input
  let coupled_gc_ms = 1e3*c50/arfpin
  let held_gc_ms = 1e3*h50/arfpin
  let coupled_im3_dbc = max(20*log10(c40/c50), 20*log10(c70/c60))
  let held_im3_dbc = max(20*log10(h40/h50), 20*log10(h70/h60))
  let coupled_iip3 = ptone - coupled_im3_dbc/2
  let held_iip3 = ptone - held_im3_dbc/2
  let iip3_gain = coupled_iip3 - held_iip3
  let gc_change = 20*log10(c50/h50)
  echo "{$prefix}rf_pin_amplitude = $&arfpin"
  echo "{$prefix}coupled_gc_ms = $&coupled_gc_ms"
  echo "{$prefix}held_gc_ms = $&held_gc_ms"
  echo "{$prefix}coupled_im3_dbc = $&coupled_im3_dbc"
  echo "{$prefix}held_im3_dbc = $&held_im3_dbc"
  echo "{$prefix}coupled_iip3_dbm = $&coupled_iip3"
  echo "{$prefix}held_iip3_dbm = $&held_iip3"
  echo "{$prefix}pdhc_iip3_gain_db = $&iip3_gain"
  echo "{$prefix}pdhc_gc_change_db = $&gc_change"
  setplot const
end
.endc
.end
