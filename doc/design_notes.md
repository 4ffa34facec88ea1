# Design notes

Each entry is a design failure met while building falmix, with its cause and the fix. Figures
come from the block benches in `benches/blocks/` at tt unless another corner is named.

## RF path

**PDHC made IM3 worse.** With a 24 um aux pair at VBA = 0.35 V, IIP3 fell from -0.9 to -2.7 dBm
when the pair was connected (`rfpath.sp`). The main device is biased at V_GS = 0.555 V, right at
its g3 zero crossing for V_DS near 0.4 V, so the aux pair adds gain and compressive IM3 and
nothing to cancel. A sweep of VBA from 0.30 to 0.40 V found no cancellation point. The aux pair
was cut to 12 um (8 fingers), the smallest that keeps the mean current above 10 uA with the LO
running. It now costs about 0.7 dB of IIP3 (+0.04 dBm with it, +0.78 dBm with its gates grounded).

**Output swing limits IIP3.** With the IF pins held at 0.7 V by ideal sources the RF path reaches
+11 dBm, but with a 750 ohm load it reaches 0 dBm, because the IF swing pushes the on switch
towards triode at the LO peaks where V_X is highest. Output-referred IP3 stays about 12.3 dB above
the gain for R_L from 500 to 750 ohm. The switches went to the widest allowed (30 um) to lower
V_X. Reaching the +5 dBm target needs less gain, a higher IF common mode or more V_X headroom.

**Bench common-mode source of the wrong sign.** The stand-in load's current rose with the common
mode, so the bench had positive feedback and V_X read -0.55 V. The current now falls as the
common mode rises.

**PDHC bias resistor too short.** A 0.5 x 100 um rppd is 51 kohm at typical and falls below
50 kohm at res_bcs. It is now 110 um long (about 56 kohm).

**PDHC at work (RF-path comparison).** `make rfpath-pdhc` runs `benches/blocks/rfpath_pdhc.sp`
at the five corners. It builds two RF paths in one netlist, each with its own bias block, rfin,
gm, quad and LO buffer at 0 dBm, and holds their IF pins at 0.7 V through 5 ohm and 100 pF. One
path has the PDHC coupled; in the other the coupling capacitors are removed and the gates tied
to VBA (`build/blocks/pdhc_held.spice`, made from the product netlist by sed). The gm bias, the
PDHC size and VBA were swept together. The final sizes are gm 54/0.2 um (12 fingers, gm/ID 8.6),
PDHC 24/0.13 um (16 fingers) and VBA from a 2.5 uA diode (0.374 V at tt, 6.4 uA static and
13.4 uA mean a device with the LO running). IIP3 in dBm, coupled against held:

| corner | -20 dBm tones | -26 dBm tones |
|---|---|---|
| tt | 10.01 against 9.57 (+0.44 dB) | 9.50 against 9.51 (-0.01 dB) |
| ss_cold | 9.16 against 8.86 (+0.30 dB) | 7.34 against 8.58 (-1.24 dB) |
| ss_hot | 8.29 against 8.04 (+0.25 dB) | 7.79 against 8.11 (-0.32 dB) |
| ff_hot | 8.61 against 8.41 (+0.20 dB) | 8.71 against 8.42 (+0.28 dB) |
| ff_cold | 10.39 against 9.85 (+0.54 dB) | 10.16 against 9.73 (+0.43 dB) |

At the specification's -20 dBm tones the coupled path wins at every corner, by 0.20 to 0.54 dB.
At -26 dBm, where the third-order term alone sets IM3, it loses at tt, ss_cold and ss_hot, so the
gain at -20 dBm comes from higher-order terms and the PDHC does not yet cancel the third-order
term at small signal. This stays open. The cause found so far is the 4 GHz common-mode ripple of
about 0.1 V at the X nodes, which reaches the weak-inversion PDHC gates through the coupling
capacitors and turns the PDHC's IM3 60 to 110 deg away from the phase that cancels. With an
ideal ripple-free gate drive (a sweep copy with behavioural sources only) the angle came within
4 deg of cancelling and the gain was +0.6 dB at 7.7 uA. Two remedies were tried and dropped:
the PDHC sources on a capacitor-coupled common node cost 0.6 dB of gain and cancelled less, and
the sources tied to the X common mode through rppd left the pair no V_DS.

**Whole mixer with and without the PDHC.** `make twotone-compare` runs the two-tone at tt on the
schematic core, once as built and once with the PDHC gates held at VBA. With the final sizes
the output IP3 is 6.77 dBV with the PDHC against 6.52 dBV without, and the IIP3 3.87 against
3.81 dBm. On the earlier sizes (gm 60 um, R_D 3.6 kohm) the two agreed within 0.02 dB.

**Two-tones at every corner.** `make twotone-CORNER` with the extracted core gave +3.49 (tt),
+2.65 (ss_cold), +1.83 (ss_hot), +3.93 (ff_hot) and +4.85 dBm (ff_cold). The least switch V_DS
is 0.100 V at ss_cold, and the least PMOS margin 55.7 mV at ss_hot.

**PDHC sizes swept.** 24 um beat 12, 36, 48 and 96 um, and L = 0.13 um beat 0.2 and 0.5 um.
Coupling capacitors of 6 to 15 um turned the PDHC's IM3 further from cancelling, and 21 to 30 um
settle too slowly for the bench. A wider gm (70 to 100 um) made the PDHC worse and raised the
gain. The narrower gm (54 against 60 um) is more compressive, which the expansive PDHC then
offsets, and costs 0.35 dB of gain, which R_D of 4.2 kohm (from 3.6 kohm) gives back.

**Bench scatter larger than the effect.** With the IF pins on a plain DC source, the
interpolation of the large LO-harmonic currents scattered IM3 by about 0.5 dB. The 5 ohm and
100 pF hold, with the RC divided out at each tone, brings two identical held paths within
0.013 dB of each other, and a rerun at reltol 1e-5 with a 5 ps step moved the tt figure at
-26 dBm by 0.03 dB.

## IF load and common-mode loop

**PMOS sources too narrow.** At L = 0.5 um a 160 um PMOS had 0.34 V of overdrive at ss_hot. A
sweep at ss_hot chose 500 um (0.175 V).

**CMFB unity-gain frequency 4.1 MHz.** About 5 pF of PMOS gate and Miller capacitance sits on
VCTRL, and a 5 uA tail gives only 63 uS. The tail went to 10 uA (four NBOTA units), Cc to 0.15 pF
and the PMOS to 500 um, which gives 10.4 MHz.

**VCTRL cannot reach 0.30 V at ss_hot with 50 mV on the OTA tail and output.** The input pair's
V_GS falls from 0.28 V (ss_cold) to 0.19 V (ss_hot), so the lowest usable VCTRL is near 0.44 V.
The wider PMOS needs 0.44 V at ss_hot, and the shifted level was set at 0.458 V so that both
margins come out near 60 mV.

**Sense divider not flat.** A 216 fF bottom capacitor made the divider ratio 0.53 at high
frequency against 0.654 at DC. The OTA gate and the rppd capacitance already form the bottom
capacitor, so it was removed.

**Trim LSB too large.** The first LSB was 0.44% of the PMOS transconductance. The LSB rppd went
to 8.2 kohm, which gives 0.347% and a range of +5.05% and -5.92%. Five binary branches give about
14.4 LSB of upward range, so the LSB must lie between 0.347% and 0.35% at tt to meet both
targets, and the upward range falls to 2.4% at ff_cold.

## LO buffer and bias

**Mirror currents 16 to 23% high.** The PMOS mirror's NMOS sink sat at 0.67 V of V_DS against
0.32 V on the reference diode, and drain-induced barrier lowering is strong at L = 1 um. A stacked
diode now biases a cascode that holds the sink at the reference's V_DS, and the PMOS length went
from 1 to 2 um.

**gm current 1.98 mA.** A 2.5 um replica finger carries 13% less current per um than the 5 um
fingers of the gm device, and the replica drain sat at 0.44 V. The replica is now a full 5 um
finger at 125 uA with a cascode that holds its drain at 0.353 V.

**LO buffer tail 1.36 mA, then 91% of its ratio.** The tail first had 55 fingers where the ratio
needed 110. The NBLO diode then sat at 0.40 V of V_DS against the tail's 0.24 V, and a cascode
with its gate at VLB now holds it at the tail's V_DS (98% of the ratio).

**LO swing 0.48 V with bcs resistors on ss transistors.** The swing follows the rppd loads while
the tail current does not. The loads went from 250 to 264 ohm, and the worst crossing is now
0.517 V peak differential.

## Whole mixer

**IIP3 of -4.86 dBm at ss_hot.** The transistor two-tone (`make twotone-ss_hot`) misses -3 dBm
while tt gives +0.79 dBm. At ss_hot R_L is 1.35 times its typical value (wcs and 85 C), so the
gain and the IF swing rise, and the PMOS sources keep only about 0.1 V of headroom above their
saturation voltage at 1.08 V. A 50 MHz IF two-tone at ss_hot, which reads about 1.8 dB better
than the 500 kHz bench there, ranked the fixes tried so far:

| change | IIP3 change at ss_hot |
|---|---|
| R_L 600 ohm | +1.7 dB |
| PMOS 700 um | +0.4 dB |
| PMOS 1000 um | +0.8 dB |
| R_S halved | +0.7 dB |
| PMOS 1000 um and R_S halved | +1.6 dB |

None of these was enough alone. A lower R_L would carry more than the 1.5 mA side current at
ff_cold, where rsil is 0.68 times typical, and turn the PMOS sources off. The fix that was taken
is in the next section: R_D across the IF pins, VQG 41 mV lower and more room above the pins.

## Gain against headroom

**R_D of 3.1 to 3.4 kohm left the PMOS 9 to 12 mV beyond V_DSsat at the ss_hot two-tone peak.**
With the 750/0.5 um PMOS and a 35 ohm R_S the two-tone already gave +0.93 to +1.17 dBm at
ss_hot, but each IF pin swung about 0.148 V with 6 mV of LO ripple on top, and the PMOS ran into
triode at the peaks. The PMOS went to 1260/0.3 um (the same gate area, so about the same
mismatch, with 30 mV less V_DSsat and less gate capacitance on VCTRL) and R_S to a 20 ohm rppd.
The margin is now 52 mV at ss_hot, and R_D of 3.6 kohm (rppd 2 x 27.5 um) is what that margin
allows. The gain at ff_hot is then 7.61 dB on the schematic.

**Angle of T/(1+T) at 400 kHz of 2.99 deg at ff_hot and ff_cold.** The larger VCTRL load met a
weak-inversion OTA input pair. The OTA tail went from 10 to 15 uA, with the input pair (60/2 um),
the mirror and the sense capacitors (17 x 17 um) scaled so that the level shift and the divider
match are unchanged. The angle is now at most 2.22 deg.

**Trim LSB and range could not both hold at code 16.** With the LSB at 0.197% the response over
the codes is concave (steps from 0.225% at the bottom to 0.182% at the top), so the 15 steps above
code 16 gave only +2.85%. The IFN-side network is now held at code 15, which leaves 16 steps
upwards: the LSB is 0.199%, the range +3.05% and -3.19% (`benches/blocks/ifload_trim.sp` at tt).

## Drawn core

**Supply and trim nets shorted in the first extraction.** `load core -force` reloaded the
previous run's `core.mag`, so old paint stayed under the new. The script's make rule now deletes
`build/layout/*.mag` before Magic starts.

**rppd not extracted as a device.** Magic writes rppd without the EXTBlock layer (111/0).
`layout/extblock.py` adds it over every rppd body in the GDS.

**DRC on the generators' own output.** The rsil guard ring sits too close to its EXTBlock
(EXTB.c), so rsil is drawn without a ring; the resistor generator's terminal vias were too small
(M2.d), so they are turned off and drawn by the script; single-finger devices with one gate strap
failed pSD.i/j and keep both straps.

**Gain lost to long wiring.** Full-width channel wiring gave the X nodes 117 to 126 fF and cost
0.8 dB at tt (10.74 against 11.56 dB on the first sizes). Each wire now spans only its own drops, and XP and XN carry 80 fF.

**Device probes failed on the extracted core.** Extraction renumbers devices, so the PDHC
current and the load PMOS V_DSsat could no longer be read by name. The benches now include
`benches/copies.spice`, schematic copies of the PDHC pair and the load driven by ideal buffers of
their pin voltages, which carry exactly the drawn leaf's bias.

**Extracted transients 3 to 7 times slower than the schematic.** Magic's netlist has one device
a finger (412 in all) and 90 floating nets, which only capacitors reach, with 265 fF of
capacitors between them. The gain bench took 499 s at ss_hot against about 80 s on the schematic.
`layout/merge_fingers.py` merges the fingers into multi-finger devices, which the kit's model
takes with summed junction areas, and folds each floating net into its neighbours by the
star-mesh transform, which is exact for a net that only capacitors reach. The same bench then
takes 95 s and gives the same figures to the last printed digit (cg 9.09 dB, V_X 0.328 V).

## Benches and sign-off

**Noise split could not tell the drawn core's devices apart.** Magic names devices by number,
so the post of `noise` refused the extracted core's devices as belonging to no group.
`layout/merge_fingers.py` now names each merged device after its gate net, and the post counts
devices on GP, GN and the PDHC gates ahead of the quad and every other core device behind it.
The core's resistors (the PDHC bias resistors among them) are thereby taken at 500 kHz, which
overstates them, and the estimate rose from 13.96 to 16.3 dB at tt with R_D added.

**Two-tones timed out on the extracted core.** With eight runs sharing eight cores, the
two-tones at tt and ss_hot had not finished after 25 minutes. The bench now allows 30 minutes,
and `patience = 2` in `signoff/falmix.toml` doubles every time-out for the loaded CI machine.

**The core's gain row needs every block drawn.** `signoff run signoff/core.toml` judges `cg` on
a gain bench that still holds the schematics of rfin, lobuf, cmfb and bias, so the row fails
as not laid out although it is met with the extracted core (7.39 to 9.69 dB). It is listed in
`signoff/pending` until those blocks are drawn.

**Gain at ss with bcs passives.** The crossing run (`make crossings`) gave 6.63 dB on the
schematic core at ss, 85 C and 1.08 V with bcs resistors and capacitors, where rppd R_D and
the rsil R_L are both at their lowest while gm is slow. signoff lets a corner set its passives
apart from its transistors, so this case is now the corner `ss_hot_bcs` of `signoff/falmix.toml`,
and every row without its own corner list runs there. With R_D at 5.2 kohm and the extracted core
(bench `gain` in the CI run) the gain is 6.80 dB at 20 uA of IREF and 6.23 dB at 18 uA, and the
PDHC mean current 9.08 uA. Both miss their targets (7 dB, 10 uA)
and are listed in `signoff/pending`.

**stb and kick forced the quad gates.** Both benches held LOQP and LOQN with B sources beside
lobuf's outputs. The gates are AC coupled and biased from VQG, so that state decays in about
20 ns and never exists. `benches/stopped.spice` now lets lobuf drive the quad from a quiet LO
input behind its 100 ohm source, which leaves both gates at VQG. With the forced state gone the
unity-gain frequency fell by 2 to 18.5% (most at ff_cold, 14.33 to 11.67 MHz), and the phase
margin is 80.1 to 83.0 deg over the five corners (`signoff sim signoff/falmix.toml stb --corner
CORNER`). The planted uncompensated divider still gives 20.6 to 27.2 deg.

**Parallel runs of one bench.** `signoff sim` runs every `at` combination of every row on a
bench, in parallel, so a single gain run at ff_hot also started the 1.08 V run of
`cg_fast_hot_low`. Runs while designing use `-j 1` and pin the parameters with `--at`.

**Noise with rfin in the bench.** With rfin in place of the ideal 25 ohm input, its series
capacitors block the source below a few hundred MHz, so the old split at 500 kHz and 20 MHz
read no source at all. The source is now compared at 2 GHz and carried to the IF by the gm pair's
thermal ratio between 20 MHz and 2 GHz.

**CI took 59 min 51 s with the model.** The model at five corners (341 to 353 s each), the trim
search on 10 samples (164 s each), `iip2check` on two samples (968 s each) and the trim fault's
rerun of 10 samples (548 s, after the benches) came on top of the 115 CPU minutes of the last
landing, and with eight runs sharing eight cores the two transistor two-tones took 1960 and
2084 s instead of 1710 s. The run is twice the 30 minutes that CI aims at. The two-tones are the
critical path, and the faults run only after every bench has finished.

**CI took 54 min 40 s with the crossing corner and the range rows.** The clean-clone run of
`bash .ci/run` used 252 CPU minutes on 8 cores. `signoff/falmix.toml` spent 44.7 min on its
benches, with the two transistor two-tones as the critical path, and 8.1 min on the faults. The
crossing corner and the range rows add runs, but the CPU time stayed near the last landing's
256 minutes, and the two-tones still set the wall time.

**Trim codes shifted upward on the rewired core.** The trim search on the rewired core chose
codes 16 to 26 on the 10 samples against 8 to 22 before, and the untrimmed IIP2 of the samples
changed. The new extraction lists the devices in another order, so each fixed-seed sample most
likely draws its mismatch onto other devices, which was not checked. The upward shift of the
whole set was not traced. The highest code leaves 5 codes of range.

## Wiring of the drawn core

**Milliamps through single via cuts.** The first drawn core dropped every terminal to the
nearest Metal4 bus and joined buses at the cell edge, with one cut at every joint. The VDD trunk
carried about 2.7 mA through one Via3 at each end and the R_L heads 0.82 mA through one Via1,
1.4 to 6.7 times the current-density limits of the kit's process specification. `layout/core.tcl`
now routes each net to a named bus and sizes every joint and strap on a current path from its
current at 85 C against those limits (the specification's maximum current densities at 105 C).
VDD and VSS run on TopMetal1, the X buses are joined by Metal5 straps under the quad, both R_S
heads are contacted across their 20 um width, and the script stops before writing the GDS if any
path is over its limit. gm's ground is 0.362 ohm (1.12 mV at 3.1 mA, budget 2 mV).

**Wire resistance that no bench saw.** The sign-off extraction is capacitance only. On signoff's
RC extraction the first drawn core drew 4.497 instead of 5.092 mA from VDD at ss_hot and 4.678
instead of 5.322 mA at ff_hot, with V_X 19 mV and VCTRL 57 to 89 mV low (`make rc-check`, run on
that layout). On the rewired core, after the X path entry below, the same check gives 5.035
against 5.092 mA at ss_hot and 5.258 against 5.322 mA at ff_hot, with V_X within 2.9 mV and VCTRL
within 4.8 mV at ss_hot, ff_hot and ss_hot_bcs. The core's own current is still 2.1 to 2.3% low
against the 1% target. Two causes were found, the X path and the sense port below.

**X path of 14 mV.** The rewired core's gm drain and quad strips dropped to their buses with one
cut a level, which their current allows. On the RC extraction at ss_hot (signoff's netlist of
`make rc-check` with every gm drain and quad source node printed) gm's drains sat 14 mV below the
quad's sources, which lowers gm's V_DS and its current. gm's strips now drop with three cuts a
level and the quad's with two, which brings that drop to 8 mV and the core's current loss from
2.8 to 2.1% at ss_hot. Widening the X buses from 1.0 to 2.2 um saved only 0.5 mV more and was
left out, because it adds capacitance at the X nodes. The rest of the drop is spread over the
strips' via stacks at 9 ohm a cut.

**Sense port not simulated.** The extraction writes GMSENSE as a 1 mohm tie to the VSS port, so
the VB replica's source sits at the port in both extractions while gm's sources sit 1.0 to
1.5 mV above it on the RC extraction. With that tie moved by hand to one of gm's source nodes
in a copy of the RC netlist of `op` at ss_hot, as the sense wire is drawn, the whole VDD
current came to 5.068 mA against 5.092 mA on the C extraction, which puts the core's own
current 0.9% low, inside the 1% target.

**Trim taps that bypassed R_S.** R_S (16.5 ohm) was reached through single via stacks of about
34 ohm while the trim branches tapped its heads directly. On the RC extraction the step at the
15 to 16 carry had the wrong sign, the mean step was 6 to 9 times the C extraction's, and code
15 left 3.1 to 3.5% of the common-mode current differential. The trim arrays now sit on the same
strap as R_S's head, their tap wiring is widened with each bit's weight, and the outer and inner
S buses (3.4 and 1.2 um) were set on the RC check so that both load halves see the same source
wiring. The mean step is now within 5.0 to 6.4% of the C extraction's and code 15 leaves 0.04 to
0.05%, but the 15 to 16 carry step is 16 to 18% smaller, against the 10% target. Bit 4 shares its
tap wiring among 16 units, which is the likely cause, and it was not traced further.

**Sense port shorted to VSS in LVS.** A floating sense port, and gm's source drawn on the port,
both failed LVS because the two ports share the substrate's net. The schematic now ties GMSENSE
to VSS inside `core` by the kit's ptap1 at the sense wire's 1.7 ohm, which LVS reads as that
wire.

**Guard rings tied to nothing.** The rppd guard rings had no via, and the rsil R_L had no
substrate tap within about 100 um. Every ring is tied to VSS with two drops, each rsil has a p+
tap ring 1.8 um outside its EXTBlock, and the script counts 18 ties.

**DRC on the new wiring.** The S feed's via stack overlapped R_S's ring tie and shorted SP to
VSS, the sense bridge missed the plate legs (M3.b, M3.e), R_D's ring ties ran beside trim drops
(V3.b, M3.b) and a trim strap sat too close to the S feed (M5.b). Each was moved.

**Resistor bodies folded away.** `layout/merge_fingers.py` folded the resistor body nets as if
only capacitors reached them, so 266 fF became 14.7 fF (R_L 45 fF a side). Each body's
capacitance now goes half to each head of its own resistor, and only nets that no device reaches
are folded. On the rewired core 1739.0 fF become 1717.4 fF, the 21.6 fF between bodies and their
own heads being dropped. The gain at ff_hot moved by 0.02 dB. The reduction then refused the
extraction's tie of GMSENSE to VSS as an unreadable line, and keeps it as written.

**RC gain 0.9 dB below the C extraction.** The gain transient on the RC extraction at ff_hot
(55 minutes, on the rewired core before its last trim wiring changes and with R_D at 4.2 kohm)
gave 6.51 dB against 7.43 dB on the C extraction, and 5.97 dB at 1.08 V. With R_D at 5.2 kohm and
the final trim wiring, before the X path's extra cuts, `make rc-gain` gave 6.85 dB against 7.74 dB
(58 minutes), with the LO swing at 0.526 V against 0.541 V. The 1.6% lower supply current
explains about 0.15 dB. About 40 ohm of gate and poly wiring on each gm and quad gate and 3 to
5 ohm on the X nodes were found in the RC netlist, and neither accounts for the rest, so the
cause is open.

## Ranges of IREF and VCM

**PMOS off at ff_cold with a low IREF.** R_L carries 81% of a side's current at ff_cold, so
16 uA of IREF turned the load PMOS off (VCTRL 1.265 V, IF common mode 0.734 V), and VCM of
0.65 V with 18 uA left 10.9 mV of saturation margin. Within IREF of 18 to 22 uA and VCM of 0.675
to 0.725 V, `op` at ff_cold and ss_hot keeps the IF common mode within 6.2 mV of VCM and every
saturation margin at 72.5 mV or more. At ff_cold with 18 uA and VCM at 0.675 V the PMOS carries
only 39 uA. R_L was not lengthened, because that would take the PMOS margin at ss_hot.

**Gain of 5.85 dB at the crossing with 18 uA.** A low IREF lowers gm and the LO swing, and at
ss_hot_bcs the gain fell below the specification's 6 dB. R_D went from 32 to 40 um (4.2 to
5.2 kohm), which gives 6.23 dB there on the rewired core (CI run). It costs the ss_hot two-tone
IIP3 (+1.39 against +1.83 dBm in CI) and leaves the load PMOS 49.5 mV beyond V_DSsat at the
two-tone's peak against 55.7 mV, 0.5 mV short of the 50 mV that the design holds elsewhere. The
miss is listed, because the gain at the crossing is the specification's limit while the margin is
the architecture's budget. The LO swing at 18 uA is
0.477 V there, below the 0.5 V of the LO swing row, which runs at 20 uA.

**PMOS margin at the two-tone peak at the range end.** With 22 uA and VCM of 0.725 V at ss_hot
the two-tone (`make twotone-range`, R_D at 4.2 kohm) left the PMOS 18.9 mV beyond V_DSsat at its
peak against the 50 mV rule, with IIP3 of +1.07 dBm. The range that every row holds is
therefore narrower at the top for the two-tone than for the DC rows.

## Model

**Fitting runs loaded another kit's device models.** The first runs of the fitting decks failed
to open psp103.osdi under a kit that is not this one, because ngspice read the kit's .spiceinit
with a PDK variable left over in the shell. `python/falmix/blockruns.py` now writes each run
folder's own .spiceinit, points HOME at that folder and sets PDK to ihp-sg13g2 for every run.

**Switching width fitted at 0.83 V.** The first gate sweep of the quad spanned 0.3 V either way,
where the pairs steer only 70% of their current, so the tanh fit traded width against amplitude.
The pairs switch softly (V_sw 0.32 V at tt, 0.36 V at ss_hot against 0.63 V of LO at the
gates), and the sweep now spans 0.8 V either way.

**Unbalancing one gm side moved both.** A 1 mA current into GP alone went through the 50 ohm
rppd into VB, whose mirror holds its current, so VB rose and both sides carried more. The
unbalanced sweeps now pull the same current out of GN as they push into GP.

**The pins' summed current is not the quad's.** With the pins held, the PMOS sources and R_L
return most of the quad current, so the sum read 0.06 to 0.6 mA instead of 3 mA. The quad deck
now measures the load's current with the quad turned off and adds it back.

**Model IIP2 of 121 dBm against 61.7 dBm on the transistors at tt.** DC sweeps gave the two
pairs the same offset to a microvolt, so the model had nothing to turn the common-mode IM2
current differential. The extracted core does it with the LO running: with the IF pins held,
0.15 to 0.17% of the common-mode current at f2 - f1 leaves the quad as a differential current
(`rftones`, tt), which alone puts IIP2 near 59 dBm. The pair offsets now keep their mean from
the DC sweeps and take their difference from that leakage, which gives 58.7 dBm at tt.

**Model IIP3 1.8 to 2.4 dB above the transistor two-tones.** The model gives +5.90 dBm at tt and
+3.60 dBm at ss_hot against +3.49 and +1.83 dBm (`signoff sim signoff/falmix.toml model` and
`twotone`). Its transconductance is fitted with the IF pins held and its pin loads with the RF
quiet, so the dependence of the conversion itself on the IF swing, through the X nodes and gm's
V_DS, is left out. The difference is recorded beside the transistor two-tones at every
corner.

**Spurious IM3 in the model at reltol 1e-4.** The model's mixing term is a product of two node
voltages, and at reltol 1e-4 the Newton tolerance left odd-order spurs near -73 dBc with the
transconductance linear. The model decks run at reltol 1e-6 with trtol 1e4, so the 15 ps
maximum step alone sets a uniform grid, and IM3 then agrees with the closed form within 0.15 dB.

**PDHC share of the model IIP3 at tt: none.** Fitted at equal gain, the PDHC coupled against its
gates held at VBA changes the model IIP3 by -0.005 dB at tt and +0.02 dB at ss_hot
(`signoff sim signoff/falmix.toml model`). In the RF path alone (`rftones`, IF pins held) the
coupled PDHC gives 0.1 dB more IM3 at -20 dBm. Three biases were run at tt, by the VBA diode's
width in the bias block, which sets the PDHC current without touching the drawn core:

| VBA diode | PDHC current | PDHC share at tt | gain at tt |
|---|---|---|---|
| 7.5 um (as built) | 12.6 uA | -0.005 dB | 9.00 dB |
| 2.3 um | about 3 times | -0.14 dB | 9.37 dB |
| 25 um | about a third | 0.00 dB | 8.83 dB |

More current raises the gain, as the cross-coupled pair's negative conductance raises the X-node
impedance, more than it cancels third-order current, and less current removes its effect. With
the IF swing bounding IIP3 in this design, the PDHC cannot move the whole mixer's IIP3 by more
than a few tenths of a dB at any of these biases. The row stays open with its best figure; a
PDHC that acts would need larger X-node swing at its gates, which is a change of the drawn core.

**Transistor IIP2 after trim 14 dB below the model's.** On mismatch sample 3 the model's search
chose code 18, where the model gives 74.5 dBm and the transistors 60.9 dBm, against 54.8 and
56.6 dBm at the balanced code (`benches/iip2check.py`, tones 2.05 and 2.0504 GHz). The model
and the transistors agree within 2 dB before trim, so the leakage and the load shares are the
main mechanism, and the trim removes them in both. What remains on the transistors, 60 dBm or
more, comes from a mechanism the model leaves out, and the margin to the 55 dBm row is held by
the transistors' own figure, which `iip2check` prints on two samples in every sign-off run.

**Model IM2 step per trim code two to three times the transistors'.** The model split the loop's
correction current by the PMOS shares, and that split was right: on mismatch samples 1 and 2 at
code 15 the transistors' (g_P + g_N) VCTRL at 400 kHz gives 20.3 and 19.0 uA of correction, the
model's loop state 21.9 uA, and the differential part per code 1.96e-8 A against 2.1e-8 A. What
the model lacked is the DC current that each code adds to the IFP side's PMOS (about 1.1 uA a
code at fixed VCTRL). Injecting the 8.96 uA of codes 15 to 23 into IFP at code 15 moved the
transistors' IM2 by about half a share step the other way, so the net step was 3.3e-6 and
4.5e-6 V a code against the model's 9.5e-6 V. The device path behind it is not isolated. The
model now moves its pair-offset difference with the share (`offset_per_share`), and the offset
difference at code 15 and its change per share are fitted to loaded, closed-loop transistor
two-tones at codes 15 and 23 (`model.fit_trim`, IM2 at 400 kHz, -20 dBm tones). The model's
nulls then fall within 0.08 code of the transistors' three-point nulls on samples 1 and 2
(`signoff sim signoff/falmix.toml iip2check --corner tt --samples 2`).

**VCTRL taken with the LO off.** With the LO running VCTRL sits 10.6 mV lower at tt (0.7663
against 0.7769 V), so the fits held the PMOS at the wrong current. Every fit now holds VCTRL and
the IF common mode from `benches/fit/running.sp`, a closed-loop run with the LO on and the pins
loaded, averaged over 100 LO cycles.

**Model IIP3 2.5 dB above the transistors at tt.** The pin load was one polynomial over 0.35 V a
side while the two-tone swings each pin by about 0.15 V. With the load fitted over 0.21 V a side
and a swing term h2 in the conversion (about -0.13 /V^2, from tone runs with the pins held at
0.08 and 0.16 V offsets), the model gives +4.75 dBm at tt and +2.65 dBm at ss_hot against the
transistors' +3.39 and +1.39 dBm (`signoff sim signoff/falmix.toml model`). Most of the change
comes from the narrower load fit. The 1 dB target is still missed by about 0.3 dB.

**Trim range too short for mismatch sample 6.** The transistor trim procedure (`make
trim-transistors`) puts the IM2 null of sample 6 near code -22, because its IM2 at code 15 is
about 1.1e-4 V and a code moves it by about 2.4e-6 V. Code 0 gives 46.72 dBm on the transistors,
under the specification's 55 dBm. The other nine samples reach 67.0 to 90.8 dBm at the
procedure's code. A wider range at the same LSB needs a sixth trim bit or a second, coarse
network, which is a change of the drawn load and is not made yet.

**Model P1dB 1.6 to 2.2 dB above the transistors.** The transistors compress at -6.28 dBm at tt
and -7.84 dBm at ss_hot, the model at -4.73 and -5.67 dBm (`signoff sim signoff/falmix.toml
p1dbtransistors --corner tt,ss_hot`). At ss_hot the model's gain rises 0.16 dB before it
compresses, which the transistors do not show. The model's swing terms are fitted at the
two-tone's swing, not at compression.

**Sweep records resampled 2.7 dB low.** The 32-code sweep keeps only a 2^16-point output grid
(`.options interp`), where the 2 GHz tones sit near a third of the sample rate, and linear
resampling onto a finer grid read them 2.7 dB low. Each code's record is read on its own grid
samples, and ngspice lays that grid from the start of the saved span, so the span starts a
whole number of grid steps before the window.

**Trim resistors drawn three times too long were not caught.** With every trim rppd at 30.1 um
in place of 10.1 um the LSB falls to 0.083 to 0.088% and the range to about 1.3% either way,
yet once the model's trim leakage follows the transistors, sample 1 still reaches 57.04 dBm at
code 0 (`signoff sim signoff/falmix.toml trim --corner tt --samples 2` on a patched copy), because
its IM2 at code 15 is only 6 dB over the limit. The planted slip is now the decimal point lost
(101 um), which leaves a tenth of the range and fails sample 1 at 51.27 dBm against 71.49 dBm
clean.

**A drawn-only trim slip does not survive the build.** The planted trim resistor slip first
changed only the layout, and `signoff extract` refused the layout in LVS, which counts as no
catch. The patch changes the schematic leaf and the layout script together, and the fault's
build is `make`.

**The reversed trim bus is no longer caught.** With the trim bench sweeping all 32 codes, the
sweep reaches the same load settings at permuted codes (samples 1 and 2: codes 17 and 11 at
75.93 and 77.18 dBm), so `tests/faults/trim_bits_reversed.patch` stays in the tree and is listed
as a miss in `signoff/pending`. The three-point search would have failed it (61.90 and
44.50 dBm at code 1).

## Planted faults

**A second circuit fault that moves a model figure.** A fault must fail a row that the clean
design meets, and the model follows most slips of the undrawn blocks as faithfully as the
transistors do, so the model rows kept their margin. These slips were run on the model bench
at one corner each (`signoff sim signoff/falmix.toml model`):

| slip | corner | model IIP3 | model gain error | caught |
|---|---|---|---|---|
| VBA diode drawn 0.75 um wide instead of 7.5 um (PDHC current about 10 times) | ss_hot | +2.05 dBm | 0.14 dB | no |
| VQG resistor drawn 125 um long instead of 12.5 um | ss_hot | +16.9 dBm | 0.25 dB | no |
| VB replica drawn 2.25 um wide instead of 4.5 um | ss_hot | +5.09 dBm | 0.16 dB | no |
| the core's VBA pin wired to VB in the top | ss_hot | +1.80 dBm | 0.15 dB | no |
| sense divider's lower leg drawn 1470 um long instead of 735 um | ss_cold | +2.08 dBm | 0.18 dB | no |
| trim bus wired in reverse bit order in the top | tt, 10 samples | | | IIP2 after trim 45.8 to 59.2 dBm, 5 samples under 55 dBm |

The last is the planted fault (`tests/faults/trim_bits_reversed.patch`, caught by `iip2`). The
VQG slip raised the model's IIP3 to +16.9 dBm, and no transistor two-tone was run to compare.
With the X nodes lifted, the fits most likely miss the switches' entry into triode under the IF
swing, which the held IF pins of the tone runs never reach.
