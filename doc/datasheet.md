# falmix datasheet

falmix is a double-balanced Gilbert-cell downconversion mixer for the receive path of a low-IF
radio on IHP SG13G2. It converts an RF input near 2 GHz to a 500 kHz IF from a 1.2 V supply, and
its main figure is an IIP3 of at least -3 dBm. Every device is an sg13_lv MOS transistor, an rsil
or rppd resistor or a cap_cmim capacitor. There is no inductor.

## Design

The RF input is AC coupled and terminated by 100 ohm of rppd (rfin). A pseudo-differential NMOS
pair without a tail (gm, 54/0.2 um, 1.5 mA a side) turns it into current at the X nodes, where a
switching quad of four NMOS switches (30/0.13 um) commutates it onto the IF pins. A CML buffer
(lobuf) drives the quad gates with 0.54 to 0.62 V peak differential. Each IF pin is loaded by an
rsil resistor R_L of 750 ohm to VDD and by a PMOS current source with rppd source degeneration,
and R_D, an rppd resistor of about 5.2 kohm, lies across the pins. A common-mode loop (cmfb) sets
the PMOS gates at VCTRL so that the pins sit at VCM. A bias block derives every bias from IREF.

The transconductor carries post-distortion harmonic cancellation (PDHC). A cross-coupled pair
(M1a on XP, M2a on XN, 24/0.13 um) sits at the drains of the gm pair. Each gate is AC coupled from
the opposite X node and biased at VBA, a diode-connected replica fed from IREF, so the pair runs
in weak inversion at about 13 uA mean with the LO running. Driven from the opposite side, its
third-order current opposes that of the gm pair. Because the running LO lifts the X nodes, the
gates take their DC level from VBA and not from the X nodes.

What the PDHC does was measured in two places. In the RF path alone, with the IF pins held
(`make rfpath-pdhc`, schematic, five corners), coupling the pair raises IIP3 over the pair held at
VBA by +0.23 to +0.75 dB with -20 dBm tones, and by -1.31 dB (ss_cold) to +0.74 dB with -26 dBm
tones, where the third-order term alone sets IM3. It also raises the gain by 0.12 to 0.25 dB. In
the whole mixer the IF swing, not the transconductor, bounds IIP3, and the pair changes the
model's IIP3 at equal gain by -0.02 to +0.07 dB over the corners. The published 0.13 um design
reports a like share for the PDHC alone: 0.1 to 0.2 dB of IIP3 (Cordova Vivas, Design of CMOS
Active Downconversion Mixers for Gigahertz Multi-Band and Multiple-Standard Operation, Table
4.6), with the rest of its gain in IIP3 from an LC filter at the switches and dynamic current
injection, which this IP leaves out. The project's row on the PDHC share therefore stays unmet
and is printed as out of reach.

The drawn unit is the core (gm, PDHC pair, quad and load), laid out with a common-centroid quad
and measuring 195.9 x 217.7 um. The RF termination, LO buffer, common-mode loop and bias stay as
schematics. Every joint and strap that carries current is sized from its current at 85 C against
the kit's current-density limits, VDD and VSS run on TopMetal1, and gm's ground is 0.36 ohm
(1.1 mV at 3.1 mA). The core brings out GMSENSE, a sense wire from the middle of gm's source
plate, on which the bias block's VB replica takes its source, so that the remaining ground drop
is not a bias error. The sign-off simulates the capacitance-only extraction. The wiring's
resistance is checked by `make rc-check` on signoff's RC extraction (design notes, Wiring of the
drawn core).

![Drawn core](core.png)

*Figure 1. The drawn core, made by `make doc/core.png` from the Magic layout.*

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |
| RFP, RFN | input | RF input, 100 ohm differential, AC coupled inside |
| LOP, LON | input | LO input, 0 V mean sinusoid, 100 ohm differential, AC coupled inside |
| IFP, IFN | output | IF output at 0.7 V common mode |
| IREF | input | reference current of 20 uA (18 to 22 uA), fed from VDD into the pin |
| VCM | input | common-mode reference of 0.7 V (0.675 to 0.725 V), loaded by at most 10 uA |
| TRIM4..TRIM0 | input | load-balance trim code 0 to 31 as static CMOS levels, TRIM4 the MSB |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -40 to 85 C |
| LO | sinusoid at 1.9995 GHz for the 500 kHz IF, 0 dBm available from a 100 ohm differential source |
| RF source | 100 ohm differential, and the input power is the power available from it |
| IF load | the next stage's input, 1 pF from each pin to ground and 20 kohm across the pins |
| IREF | 20 uA typical, 18 to 22 uA |
| VCM | 0.7 V typical, 0.675 to 0.725 V |
| trim code | 15 balances the load (TRIM4 low, TRIM3..TRIM0 high) |
| trim step | LSB 0.199% of the IFP side's PMOS transconductance, range +3.05% and -3.19% about code 15 (block bench `benches/blocks/ifload_trim.sp`, schematic, tt) |

Over the IREF and VCM ranges above, `op` and `cm` at ff_cold and ss_hot keep the IF common mode
within 6.2 mV of VCM and every saturation margin at 72.5 mV or more, and the gain at the
crossing corner (ss, 85 C, 1.08 V, bcs passives) with 18 uA is 6.24 dB (rows `if_cm_range`,
`sat_margin_range`, `cg_low_iref`). Two figures narrow the range. With 22 uA and VCM at 0.725 V
the ss_hot two-tone leaves the load PMOS 18.9 mV beyond V_DSsat at its peak (`make
twotone-range`, R_D of 4.2 kohm), under the 50 mV that the design holds elsewhere, and with 18 uA
the LO swing at the crossing corner is 0.477 V, under its 0.5 V. Below 16 uA at ff_cold the load
PMOS turns off and the IF common mode leaves its window.

Hold the trim pins at VDD or VSS. They drive static inverters inside the load and draw no DC
current. You set the code once, after the trim search below. Its IIP2 is shown at 27 C and 1.2 V
only, and it does not hold over temperature and supply: at 85 C with 1.08 V, and at -40 C with
1.32 V, a code kept from 27 C can leave IIP2 below that of code 15 and below 55 dBm.

## Results

Each figure says whether it comes from the model, the schematic or the extracted core, and names
the run that made it. "Extracted" means the drawn core (Magic extraction with capacitance, fingers
merged) inside the schematics of the other blocks. Corners are tt (1.2 V, 27 C), ss_cold and
ss_hot (1.08 V, -40 and 85 C, wcs resistors and capacitors) and ff_hot and ff_cold (1.32 V, 85
and -40 C, bcs resistors and capacitors). Unless another command is named, the run is
`signoff run signoff/falmix.toml`.

| figure | limit | result | source | run (bench, corners) |
|---|---|---|---|---|
| Conversion gain, 50 MHz IF | at least 6 dB | 7.77 dB (ff_hot) to 10.01 dB (ss_cold), 9.35 dB at tt | extracted | `gain`, five corners |
| Conversion gain at the crossing corner | at least 6 dB | 6.80 dB, and 6.23 dB with IREF at 18 uA | extracted | `gain`, ss_hot_bcs |
| Conversion gain at ff_hot and 1.08 V | at least 6 dB | 7.20 dB | extracted | `gain`, ff_hot at 1.08 V |
| 500 kHz IF tone over every other component from 50 kHz to 5 MHz | at least 40 dB | 70.9 dB | extracted | `tone`, tt |
| 50 MHz IF tone over every other IF component | at least 40 dB | 73.8 dB (ss_cold) to 91.9 dB | extracted | `gain`, five corners and ss_hot_bcs |
| IF common mode, LO running | 0.65 to 0.75 V | 0.702 to 0.706 V | extracted | `cm`, five corners and ss_hot_bcs |
| IF common mode 1.5 us after power-up | 0.65 to 0.75 V | 0.702 to 0.706 V | extracted | `startup`, five corners and ss_hot_bcs |
| IF common mode after a 10 mV VCM step, LO running | reported | overshoot at most 0.4%, 2% settling within 45 ns | extracted | `cm`, five corners and ss_hot_bcs |
| CMFB phase margin | at least 55 deg | 80.1 deg (ss_cold) to 83.0 deg | extracted | `stb`, five corners and ss_hot_bcs |
| CMFB unity-gain frequency | at least 5 MHz | 10.9 MHz (ss_hot_bcs) to 16.1 MHz, 11.6 MHz at ff_cold | extracted | `stb`, five corners and ss_hot_bcs |
| Power from VDD | at most 10 mW | 6.67 mW | extracted | `gain`, tt |
| IIP3, transistor two-tone | at least -3 dBm | +3.39 dBm at tt, +1.39 dBm at ss_hot | extracted | `twotone`, tt and ss_hot |
| IIP3 of the RF path with the PDHC coupled over the PDHC held, -20 dBm tones | reported | +0.23 dB (ff_hot) to +0.75 dB | schematic | `make rfpath-pdhc`, five corners, IF pins held |
| The same with -26 dBm tones | reported | -1.31 dB (ss_cold) to +0.74 dB | schematic | `make rfpath-pdhc`, five corners, IF pins held |
| Output IP3 of the whole mixer with the PDHC coupled over the PDHC held | reported | +0.25 dB (6.77 against 6.52 dBV) | schematic | `make twotone-compare`, tt, R_D of 4.2 kohm |
| DSB noise figure at 500 kHz, estimate | at most 14 dB (stretch) | 12.86 dB (ff_cold) to 18.60 dB (ss_hot_bcs), 15.95 dB at tt, missed | extracted | `noise`, five corners and ss_hot_bcs |
| IF common mode and margins at the ends of the IREF and VCM ranges | within 25 mV of VCM, margins at least 50 mV | within 5.4 mV of VCM, margin at least 72.5 mV | extracted | `op` and `cm`, ff_cold and ss_hot |
| Mismatch, 10 fixed-seed samples | IF common mode within 25 mV of 0.7 V, margins at least 50 mV, phase margin at least 60 deg, kick residual at most 1 mV | 0.702 to 0.706 V, saturation margin at least 107.9 mV, phase margin at least 80.1 deg, X-node kick residual at most 0.11 uV | extracted | `op`, `stb` and `kick`, tt samples 1 to 10 |
| IIP3 (model) | at least -3 dBm | +1.75 dBm (ss_cold) to +7.62 dBm, +5.88 dBm at tt | model | `model`, five corners and ss_hot_bcs |
| IIP2 after trim (model), worst sample | at least 55 dBm | 70.31 dBm (sample 5) to 95.85 dBm, codes 16 to 26 | model | `trim`, tt samples 1 to 10 |
| IIP2 before trim (model), code 15 | at least 55 dBm (stretch) | 43.34 dBm (sample 2) to 60.96 dBm, missed on 6 samples | model | `trim`, tt samples 1 to 10 |
| IIP2, transistor two-tone at code 15 and at the model's code | at least 55 dBm (stretch) | sample 1: 50.44 dBm, and 48.97 dBm at code 17; sample 2: 69.15 dBm, and 49.18 dBm at code 26 | extracted | `iip2check`, tt samples 1 and 2, tones 2.05 and 2.0504 GHz against 2.0 GHz |
| Input 1 dB compression (model) | at least -12 dBm (stretch) | -5.67 dBm (ss_hot) to -3.32 dBm | model | `model`, five corners and ss_hot_bcs |
| Model gain against the transistors | at most 1 dB | 0.07 to 0.25 dB (ss_hot) | model and extracted | `model`, five corners and ss_hot_bcs |
| PDHC share of the model IIP3 | at least 0.01 dB (project row) | -0.02 dB (ss_cold) to +0.07 dB, missed at three corners | model | `model`, five corners and ss_hot_bcs |

The noise figure misses its stretch limit. The load PMOS flicker noise and R_D dominate the
estimate. The model's IIP3 reads 2.5 dB above the transistor two-tone at tt and 1.2 dB above at
ss_hot, because it leaves out the dependence of the conversion on the IF swing. On both checked
samples the model's trim code leaves the transistors near 49 dBm, worse than at code 15, so the
model does not yet stand for the transistors' IM2 and the trimmed IIP2 of the transistors is not
shown. On the drawn core the trim codes of the 10 samples lie between 16 and 26, above the
balanced code 15, so the range left above the highest code is 5 codes.

### How the figures are measured

Every tone is taken from a coherent window of a transient record, in which each tone is a whole
number of cycles.

- **Conversion gain** is the IF differential amplitude over the RF differential amplitude, both at
  the pins. `gain` drives -30 dBm at 2.05 GHz against the LO at 2.0 GHz and reads a 200 ns window
  of the 50 MHz IF. `tone` drives -30 dBm at 2.0000 GHz against 1.9995 GHz and reads a 4 us window.
- **IIP3** comes from two tones of -20 dBm each at 2.0000 and 2.0004 GHz against the LO at
  1.9995 GHz, read over 10 us. The IF tones fall at 500 and 900 kHz, the IM3 products at 100 kHz
  and 1.3 MHz and the IM2 product at 400 kHz. The input power of each tone is the power available
  from the 100 ohm source, taken from the source EMF in the record. Each product is referred to
  the input through the mean gain of the two tones, and the worse of the two intercepts is reported.
- **IIP2** comes from the same two-tone, from the product at f2 - f1.
- **Input 1 dB compression** comes from a one-tone model sweep at 2.05 GHz from -30 to +4 dBm in
  2 dB steps, and is the input power at which the gain has fallen 1 dB from its small-signal value.
- **Model gain against the transistors** is the difference between the model gain at -30 dBm and
  the transistor gain of the same block netlist at the same corner, both at 50 MHz IF.
- **PDHC share** is the model IIP3 with the transconductance fitted with the PDHC coupled, less the
  model IIP3 with the fit made with the PDHC gates held at VBA, scaled to the same a1.
- **Noise figure** is an estimate from .noise with the quad frozen in one LO state, because ngspice
  has no periodic noise analysis. rfin sits in the bench behind the 100 ohm source. Sources ahead
  of the quad are compared with the source at 2 GHz and carried to the IF by the gm pair's thermal
  ratio from 20 MHz, sources behind it are taken at 500 kHz, and the result is scaled by pi^2/8
  for the switching.
- **Power** is the mean supply current times VDD over the gain window, with the IREF branch
  included.
- **CMFB phase margin** is taken with the loop broken at VCTRL by double injection, with the LO
  stopped. lobuf then holds both quad gates at VQG, the state that a stopped LO leaves. With the LO
  running the loop is shown by a 10 mV step of VCM in bench `cm`, whose overshoot and settling
  time are printed.

### Plots

`make datasheet` draws the plots below from the records that the last
`signoff run signoff/falmix.toml` left in `build/signoff/falmix/`. It runs no transistor bench.
It refuses to draw anything while a record is missing, and names the record.

![IF spectrum](if_spectrum.png)

*Figure 2. IF spectrum at tt with RF -30 dBm at 2.0000 GHz and LO 1.9995 GHz, extracted core,
from bench `tone` of `signoff run signoff/falmix.toml`. The 4 us window gives bins of 250 kHz.*

![Two-tone](twotone.png)

*Figure 3. Two-tone output and IM3 against input power per tone at tt. The lines are model
two-tones from -30 to -10 dBm with the parameters that bench `model` fitted at tt. The squares are
the transistor two-tone at -20 dBm (extracted core, bench `twotone` of
`signoff run signoff/falmix.toml`). The grey lines extend the 1:1 and 3:1 slopes to each
intercept.*

![Gain at the corners](gain_corners.png)

*Figure 4. Conversion gain at the five corners. The first bar is the extracted core in bench
`gain`, the second the transistor gain that bench `model` measures beside its fit, and the third
the model at -30 dBm, all from `signoff run signoff/falmix.toml`. The dashed line is the
specification's 6 dB.*

![Trim](trim_im2.png)

*Figure 5. Model IM2 at f2 - f1 against trim code for the 10 mismatch samples at tt (bench `trim`
of `signoff run signoff/falmix.toml`), relative to the wanted tone at -20 dBm a tone. Each line is
the magnitude of the affine fit of one sample, shifted onto that sample's model runs, the dots are
the model runs and the rings the chosen codes. The dashed line is IIP2 of 55 dBm.*

## Changes from the published design

PDHC was published for a 2 GHz Gilbert-cell mixer with a 500 kHz IF in 0.13 um CMOS at 1.2 V
(*Design of CMOS Active Downconversion Mixers for Gigahertz Multi-Band and Multiple-Standard
Operation*, sections 3.3.2, 3.6.1 and 4.3). falmix keeps its frequencies, supply, IF common mode
and the cross-coupled weak-inversion PDHC pair. The rest changed as the table shows, for the
reasons below.

| | published first topology (thesis, sections 4.3.1.1, 4.3.2.1 and 4.4.1) | falmix |
|---|---|---|
| process and devices | 0.13 um bulk CMOS, nfet and pfet with V_t,sat of 340 mV, RP poly resistors, MIM capacitors, spiral inductor | SG13G2 sg13_lv MOS with V_th near 0.5 V at 0.13 um, rsil, rppd, cap_cmim, no inductor |
| LO | 2.5 dBm | 0 dBm |
| load | R_L of 205 ohm with PMOS load devices and a CMFB loop | rsil R_L of 750 ohm, degenerated PMOS 1260/0.3 um, R_D of 5.2 kohm across the pins, fast CMFB |
| LC tank on the switching pairs | 12 nH | none |
| dynamic current injection | yes | none |
| IIP2 | 55.5 dBm untrimmed, with 5 mV of switch V_T offset and 0.5% of R_L mismatch | 46.4 to 62.5 dBm untrimmed and 70.3 dBm or more after the 5-bit load-balance trim (model, 10 mismatch samples) |
| conversion gain | 10.2 dB, 9.3 to 14.9 dB over its corners | 6.80 to 10.01 dB (extracted, with the crossing corner) |
| IIP3 | 10.9 dBm with 1 MHz tone spacing, 4.4 to 11.7 dBm over its corners | +1.39 dBm at ss_hot and +3.39 dBm at tt (extracted, transistor two-tones) |
| DSB noise figure at 500 kHz | 12 dB | 13.1 to 18.4 dB (extracted, estimate) |
| power | 5.3 mW | 6.67 mW |

The published figures are simulations of the post-layout circuit at 1.2 V from -55 to 125 C
(thesis, section 4.3.2.1, Tables 4.12 and 4.13). falmix is held to 1.08 to 1.32 V and -40 to
85 C instead.

**Devices.** The specification allows only sg13_lv MOS, rsil, rppd and cap_cmim. The termination,
the PDHC gate bias, R_D, the trim branches and the common-mode dividers are rppd (260 ohm/sq,
170 ppm/K), the IF loads are rsil, and every coupling and compensation capacitor is cap_cmim.

**Headroom at the SG13G2 threshold.** The sg13_lv_nmos threshold is near 0.5 V at 0.13 um, against
340 mV in the published kit. Everything under the IF pins hangs from the 0.7 V common mode: the IF
swing, the on switch's V_DS at the LO peak, the rise of V_X to that peak and the V_DSsat of gm. The
gm pair therefore runs at 1.5 mA a side (gm/ID 8.6) instead of 2 mA, and the quad gate bias VQG was
lowered by 41 mV, which puts V_X at 0.30 to 0.34 V mean. The least switch V_DS over the -20 dBm
two-tone is 0.100 V (ss_cold, extracted).

**rsil loads.** R_L is rsil, whose value moves -21% at -40 C and +18% at 85 C and spans 6.02 to
7.98 ohm/sq over the kit's corners. Its DC current at 0.7 V therefore spans 0.57 (ss_hot) to 1.82
(ff_cold) of its typical value, and the PMOS sources carry 19 to 75% of a side's current, so they
never turn off. At ss_hot R_L is 1.35 times typical, which raises the gain and the IF swing there.

**No LC tank.** The published design resonated the switch-pair parasitics at the LO frequency with
a 12 nH spiral to improve IIP2 (thesis, section 3.6.1). The specification's devices include no
inductor, and the thesis notes that the tank limits the IIP2 improvement to a narrow band
(section 4.6). falmix trims the balance of its load instead.

**No dynamic current injection.** Dynamic current injection steers part of the gm current past the
switches while they commutate. In the published design it lowered the noise figure from 14.4 to
12 dB and raised IIP3 from 7.6 to 10.9 dBm (thesis, section 4.3.1.1, Table 4.6). In a 0.18 um
PMOS-load mixer it raised IIP3 from 11.9 to 22.3 dBm while the gain fell from 8.3 to 5.7 dB
(*Design of Active CMOS Gilbert Mixer with High IIP3 and Low Noise Figure for UHF Applications*,
sections 2.2 and 4.2, Table 1). The specification excludes it, and falmix does without both
gains.

**Common-mode loop.** The published design closes a CMFB loop on its PMOS load devices (thesis,
section 3.6.1). In falmix the loop is fast, with a unity-gain frequency of at least 5 MHz at every
corner, so the common-mode IM2 current at 400 kHz flows in the PMOS sources and not in R_L. The
sensed level and VCM are both shifted down to about 0.46 V by matched rppd dividers, so the OTA's
NMOS input pair keeps its tail in saturation while VCTRL reaches the 0.44 V that the PMOS needs at
ss_hot. Capacitors across the upper legs of the sense divider keep its pole away from the loop.
Because the IM2 current flows in the PMOS sources, the balance trim sits on their source
degeneration.

**Gain against headroom.** The first cut had no R_D and gave 11.9 dB of gain, and its transistor
two-tone at ss_hot gave -4.86 dBm, because two -20 dBm tones swung each IF pin by 0.18 V, more
than either side of the pins had room for. R_D across the IF pins lowers the differential gain
without carrying common-mode current, so the common-mode loop, the PMOS share and the trim are
unchanged while the swing on both sides falls. R_D is chosen from the corners where the gain is
lowest (ff_hot and the crossing corner ss_hot_bcs, at the low end of IREF) and ss_hot, where the
swing is largest, together. It went from 4.2 to 5.2 kohm so that the crossing corner keeps 6 dB
with 18 uA of IREF. The extracted gain is now 6.80 to 10.01 dB and the transistor IIP3 +1.39 dBm
at ss_hot, where the load PMOS keeps 49.5 mV beyond V_DSsat at the two-tone's peak.

## Model

The model (`model/falmix.va`, compiled with OpenVAF) is used for the records too long for the
transistors: IIP3 at every corner, P1dB and the trim search. Its gain agrees with the
transistors within 0.25 dB at every corner. Write v = (V(RFP) - V(RFN))/2 for the
RF voltage on one side and v_LO = V(LOP) - V(LON). Then

```
i+ = a1 v + a2 v^2 + a3 v^3 + a5 v^5,    i- = the same at -v
d = k_os (share(code) - share_ref)
s+ = tanh((g_LO v_LO - V_os+ - d/2) / V_sw),   s- = tanh((g_LO v_LO - V_os- + d/2) / V_sw)
I(IFP) = (1 + h2 u+^2) (i+ (1 + s+)/2 + i- (1 - s-)/2)
I(IFN) = (1 + h2 u-^2) (i+ (1 - s+)/2 + i- (1 + s-)/2)
I_L(u) = b1 u + b2 u^2 + b3 u^3 + b4 u^4 + b5 u^5   for each pin, u = V(pin) - VCM
e = (V(IFP) + V(IFN))/2 - VCM
y + (1 / (2 pi f_p)) dy/dt = 2 b1 T0 e
I(IFP) += share(code) y,   I(IFN) += (1 - share(code)) y
```

Both sides share one polynomial, each driven by its own half of the RF voltage, and each
switching pair has its own offset V_os, with a common tanh width V_sw. Each pin's quad current is
scaled by 1 + h2 u^2 of its own swing u, and the pair offsets move apart with the trim's share,
because each code also steps the IFP side's PMOS current. Each pin is loaded by I_L, which continues along its slope beyond
the fitted range V_low to V_high, by C_L to ground and by R_D across the pins. The common-mode
loop is one pole with DC gain T0, and its correction current y is split between the pins by the
IFP side's share of the PMOS transconductance at the trim code. The RF and LO inputs are
terminated by r_rf and r_lo.

Every parameter is fitted from block runs at the same corner and mismatch sample, in the decks
`benches/fit/*.sp` that `python/falmix/model.py` drives.

| parameter | fitted from | deck |
|---|---|---|
| VCTRL and IF common mode for the other runs | closed-loop run with the LO on and the pins loaded, over 100 LO cycles | `running.sp` |
| V_sw, and the mean of V_os+ and V_os- | quad currents against a DC gate voltage, with each gm side raised in turn | `quad.sp` |
| V_os+ - V_os- at code 15 and its change k_os per unit share (trim and iip2check) | loaded, closed-loop transistor two-tones at codes 15 and 23, -20 dBm tones at 2.05 and 2.0504 GHz, complex IM2 at 400 kHz | `iip2.sp` |
| V_os+ - V_os- (model bench) | the share of the common-mode IM2 current at f2 - f1 that leaves the quad as a differential current with the LO running | `rftones.sp` |
| h2 | RF tones with the IF pins held at 0.08 and 0.16 V offsets | `rftones.sp` |
| T0, f_p, C_L | loop gain broken at VCTRL with the quad held in one state, and the pin impedance | `loop.sp` |
| share(code) | the IFP side's share of the PMOS transconductance at every code | `shares.sp` |
| b1 to b5, V_low, V_high, R_D | IF pin currents against differential (0.21 V a side, the two-tone's swing) and common-mode pin voltage with the LO running | `ifsweep.sp` |
| a1, a2, a3, a5, g_LO, r_rf, r_lo | two RF tones at 2.05 and 2.06 GHz against 2.0 GHz at three levels, IF pins and VCTRL held, with the PDHC coupled and again held | `rftones.sp` |
| transistor gain for the comparison | the whole mixer at 50 MHz IF | `gain.sp` |

## Trim

The trim balances the load for IIP2. It shunts the IFP side's PMOS source degeneration with five
binary-weighted rppd branches, each switched by a PMOS, and raising the code raises the IFP side's
share of the loop's correction current. The IFN side has the same network held at code 15.
Because the shunt compresses the degeneration, the step shrinks towards the top codes.

| trim figure (model fit of the shares, 10 samples at tt, `trim`) | value |
|---|---|
| LSB, code 15 to 16, of the IFP side's PMOS transconductance | 0.180 to 0.222% |
| range at code 0 | -3.20 to -2.80% |
| range at code 31 | +2.67 to +3.06% |

### Production procedure

On a die the code is found by measurement, because no model of that die exists. Apply two tones
400 kHz apart, read the complex IM2 at f2 - f1 at codes 7, 15 and 23, fit
IM2(code) = alpha + beta code, and measure the code nearest the null and its two neighbours. Keep
the code with the least IM2. `make trim-transistors` runs this procedure on the transistors of the
10 mismatch samples at tt (extracted core, -20 dBm tones at 2.05 and 2.0504 GHz against 2.0 GHz):

| sample | null | code kept | IIP2 there | IIP2 at code 15 |
|---|---|---|---|---|
| 1 | 3.12 | 3 | 75.50 dBm | 50.44 dBm |
| 2 | 16.21 | 16 | 85.31 dBm | 69.15 dBm |
| 3 | 26.51 | 28 | 90.78 dBm | 52.25 dBm |
| 4 | 22.54 | 23 | 73.23 dBm | 53.36 dBm |
| 5 | 17.88 | 18 | 79.92 dBm | 63.37 dBm |
| 6 | -22.43 | 0 | 46.72 dBm | 41.70 dBm |
| 7 | 20.24 | 20 | 80.72 dBm | 54.26 dBm |
| 8 | 18.54 | 18 | 83.65 dBm | 63.36 dBm |
| 9 | 5.03 | 5 | 77.45 dBm | 52.40 dBm |
| 10 | 9.86 | 9 | 67.04 dBm | 53.22 dBm |

The procedure brings nine samples to 67.0 dBm or more. Sample 6 needs a null near code -22, out of
the trim's range, and stays at 46.72 dBm, under the specification's 55 dBm, so the trim's range
does not cover the ten samples. One code from the best costs 11 to 17 dB (samples 2, 5 and 7 go
to 67.8 to 69.2 dBm), and each doubling of the distance to the null about another 6 dB. The runs
took 6.3 to 8.5 minutes each, and the ten samples 2 h 27 min with four runs at a time.

### Design-time sweep

In the sign-off, bench `trim` fits each sample's model, including the pair-offset leakage and
its change with the code from loaded transistor two-tones at codes 15 and 23, then runs a model
two-tone at all 32 codes (one ngspice run with an instance a code) and keeps the code with the
least IM2, as the specification asks. It also prints the code that the three-point procedure
would choose from the same runs. Bench `iip2check` checks the model's code on the transistors of
samples 1 and 2 at the model's code and its two neighbours.

## Logic

The IP has no logic. The trim pins drive static inverters inside the load, so the OpenROAD flow
and the logic fault of the specification do not apply.
