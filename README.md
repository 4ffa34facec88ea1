# falmix

falmix is a double-balanced Gilbert-cell downconversion mixer for the receive path of a low-IF
radio on IHP SG13G2. It converts a 2 GHz RF input to a 500 kHz IF from a 1.2 V supply
(1.08 to 1.32 V, -40 to 85 C). Its transconductor carries post-distortion harmonic cancellation
(PDHC): a cross-coupled pair in weak inversion at the transconductor drains, driven from the
opposite side. In the RF path alone it raises IIP3 by 0.23 to 0.75 dB with -20 dBm tones, and in
the whole mixer, whose IIP3 the IF swing bounds, it moves the model's IIP3 by less than 0.1 dB,
which is about what the published design gains from the PDHC alone (datasheet, Design). The IF load is rsil resistors with degenerated PMOS current sources, a
fast common-mode loop holds the IF at 0.7 V, and a 5-bit pin-programmed trim balances the load
for IIP2.

```
 RFP,RFN ──► rfin ──GP,GN──► ┌──────────────── core ─────────────────────────┐
 (100 ohm    (AC coupling,   │ gm ──XP,XN──► quad ──IFP,IFN──► load         │──► IFP,IFN ──► next stage
  diff src)   100 ohm rppd)  │  └── pdhc (XP,XN, VBA)  ▲ LOQP,LOQN (rsil R_L,│    (1 pF each side,
                  ▲ VB       └─────────────────────────┼──── degenerated PMOS,│     20 kohm across)
                                                       │     trim) ───────────┘        ▲ VCTRL
 LOP,LON ──► lobuf (AC coupled input at VLB, CML) ─────┘ (AC coupled, biased at VQG)   │
 IREF ─────► bias ──► VB, VQG, VLB, VBA, NBLO, NBOTA     cmfb (sense, level shift, 5T OTA) ◄── VCM
 TRIM4..0 ─► load (static pins, code 15 balances the load)
```

## Results

The figures below come from `signoff run signoff/falmix.toml` in the CI run of `bash .ci/run` on
a clean clone, at the five corners of the specification (tt; ss_cold and ss_hot at 1.08 V;
ff_hot and ff_cold at 1.32 V) and the project's crossing corner ss_hot_bcs (ss, 85 C, 1.08 V,
bcs resistors and capacitors). "Extracted" means the drawn core (`layout/core.tcl`, Magic
extraction with capacitance, fingers merged) inside the schematic of the other blocks. "Model"
means the Verilog-A model fitted by block runs of that netlist at the same corner or mismatch
sample (`model`, `trim`).

| row | limit | result | worst corner | source |
|---|---|---|---|---|
| 50 MHz IF tone over other IF components (bench `gain`) | at least 40 dB | 73.8 to 91.9 dB | ss_cold | extracted |
| Conversion gain at 50 MHz IF (bench `gain`) | at least 6 dB | 6.80 to 10.01 dB, 7.77 dB at ff_hot | ss_hot_bcs | extracted |
| Gain at ff_hot with 1.08 V (bench `gain`, project row) | at least 6 dB | 7.20 dB | | extracted |
| Gain at ss_hot_bcs with IREF of 18 uA (bench `gain`, project row) | at least 6 dB | 6.23 dB | | extracted |
| Power at tt (bench `gain`) | at most 10 mW | 6.67 mW | tt only | extracted |
| IF common mode (bench `cm`) | 0.65 to 0.75 V | 0.702 to 0.706 V | ff_hot | extracted |
| IF common mode after power-up (bench `startup`) | 0.65 to 0.75 V | 0.702 to 0.706 V | ff_hot | extracted |
| CMFB phase margin (bench `stb`) | at least 55 deg | 80.1 to 83.0 deg | ss_cold | extracted |
| IIP3, transistor two-tone at tt and ss_hot (bench `twotone`) | at least -3 dBm | +3.39 dBm at tt, +1.39 dBm at ss_hot | ss_hot | extracted |
| 500 kHz IF tone over other IF components (bench `tone`, tt) | at least 40 dB | 70.9 dB | tt only | extracted |
| IIP3 at every corner (bench `model`) | at least -3 dBm | +1.75 to +7.62 dBm, +5.88 dBm at tt | ss_cold | model |
| IIP2 after trim, worst of 10 samples (bench `trim`) | at least 55 dBm | 70.31 to 95.85 dBm, codes 16 to 26 | sample 5 | model |
| IIP2 before trim, code 15 (bench `trim`) | at least 55 dBm (stretch) | 43.34 to 60.96 dBm, missed | sample 2 | model |
| Model gain against transistors (bench `model`) | at most 1 dB | 0.07 to 0.25 dB | ss_hot | model against extracted |
| DSB noise figure at 500 kHz (bench `noise`, estimate) | at most 14 dB (stretch) | 12.86 to 18.60 dB, missed | ss_hot_bcs | extracted |
| Input 1 dB compression (bench `model`) | at least -12 dBm (stretch) | -5.67 to -3.32 dBm | ss_hot | model |

The project's own rows (extracted, and model where the row says so):

| row | limit | result | worst corner |
|---|---|---|---|
| Conversion gain target (bench `gain`) | at least 7 dB | 6.80 dB at ss_hot_bcs and 6.23 dB there with 18 uA, missed; 7.77 dB or more at the five corners | ss_hot_bcs |
| CMFB unity-gain frequency (bench `stb`) | at least 5 MHz | 10.9 to 16.1 MHz | ss_hot_bcs |
| Angle of T/(1+T) at 400 kHz (bench `stb`) | at most 3 deg | 1.46 to 1.99 deg | ss_hot_bcs |
| Common-mode settling, windows 0.5 us apart (bench `cm`) | at most 2 mV | 16 uV | ss_hot_bcs |
| Overshoot and 2% settling after a 10 mV VCM step, LO running (bench `cm`) | at most 8.8% and 134 ns | 0.4% and 45 ns | ff_hot, ss_hot_bcs |
| LO swing at the quad gates (bench `gain`) | 0.5 to 0.7 V peak differential | 0.515 to 0.617 V | ss_hot_bcs |
| PDHC mean current (bench `gain`) | 10 to 50 uA | 12.7 uA at tt, 9.08 uA at ss_hot_bcs, missed | ss_hot_bcs |
| Least quad V_DS (bench `gain`) | at least 0.15 V | 0.273 to 0.359 V | ss_cold |
| Least switch V_DS and PMOS margin over the two-tone (bench `twotone`) | printed | 0.127 and 0.120 V, 203 and 49.5 mV (tt, ss_hot) | ss_hot |
| Saturation margin of load PMOS and OTA (bench `op`) | at least 50 mV | 61.7 to 130.8 mV | ss_cold |
| X-node imbalance after a kick, LO stopped (bench `kick`) | at most 1 mV | 0.14 uV | ss_hot |
| IF common mode and margins at the IREF (18, 22 uA) and VCM (0.675, 0.725 V) ends, ff_cold and ss_hot (benches `op`, `cm`) | within 25 mV of VCM, margins at least 50 mV | within 5.4 mV of VCM, margin at least 72.5 mV | ss_hot |
| Mismatch, 10 samples at tt (`op`, `stb`, `kick`) | IF common mode within 25 mV, margins as above | 0.702 to 0.706 V, 107.9 mV, 80.1 deg, 0.11 uV | |
| PDHC share of the model IIP3 at equal gain (bench `model`) | at least 0.01 dB | -0.02 to +0.07 dB, missed at three corners | ss_cold |
| Transistor IIP2 at the model's code, mismatch samples 1 and 2 (bench `iip2check`) | at least 60 dBm (target 70 dBm) | 71.37 dBm at code 4 and 85.31 dBm at code 16 | sample 1 |
| The same over the better neighbour on the transistors (bench `iip2check`) | at least -3 dB | -4.13 dB (code 3 gives 75.50 dBm) and +16.16 dB, missed | sample 1 |
| Distance of the model's IM2 null from the transistors' (bench `iip2check`, stretch) | at most 0.5 code | 0.51 and 0.16 code | sample 1 |
| Transistor IIP2 at code 15, samples 1 and 2 (bench `iip2check`, stretch) | at least 55 dBm | 50.44 and 69.15 dBm | sample 1 |
| Model IIP3 less the transistor two-tone's (bench `twotone`) | within 1.5 dB (target 1 dB) | +1.36 dB at tt, +1.26 dB at ss_hot | tt |

The model against the transistor two-tones (benches `model` and `twotone`, same extracted core):

| corner | model IIP3 | transistor IIP3 | model minus transistor |
|---|---|---|---|
| tt | +4.75 dBm | +3.39 dBm | +1.36 dB |
| ss_hot | +2.65 dBm | +1.39 dBm | +1.26 dB |

The model's trim leakage is fitted to loaded transistor two-tones at codes 15 and 23 of each
sample, so its trim code follows the transistors' (design review, finding DR23). On the
transistors the trim's range does not reach the IM2 null of mismatch sample 6, which stays at
46.72 dBm (`make trim-transistors`), and the model now shows the same 46.79 dBm, so the binding
IIP2 row is listed as missed in `signoff/pending` until the trim's range is widened. The PDHC
share row stands as out of reach with its three recorded attempts (`doc/design_notes.md`, Model).
The wiring's resistance is checked outside CI
by `make rc-check`, whose figures and misses are in `doc/design_notes.md` (Wiring of the drawn
core) and `signoff/pending`.

The drawn core is 195.9 x 217.7 um and passes DRC and LVS (`signoff run signoff/core.toml`).
The list of what is still open, with reasons, is `signoff/pending`.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, OpenVAF, Magic, netgen, KLayout and the
sign-off command `signoff`, which the project needs and does not contain. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed
in `signoff/pending`.

Set up the packages that the project uses, then build it and run the sign-off:

```
apt-get update && apt-get install -y make git && python3 -m pip install numpy scipy pytest klayout
make && signoff run signoff/falmix.toml
```

`bash .ci/run` does both, runs the unit tests (`make test`) and prints `signoff/pending`. On a
clean clone with 8 cores and an empty HOME it took 92 min 25 s: about 2.5 min for the set-up,
the build, the unit tests and `signoff/core.toml`, 76.4 min of `signoff/falmix.toml` benches,
whose critical path is the two transistor two-tones (37 and 38 minutes, started about 40 minutes
in beside the trim and iip2check runs), then 13.6 min of planted faults. This is three times the
30 minutes that CI aims at. One run of each bench at tt took, on the earlier core:
`twotone` 1710 s alone, `iip2check` 968 s a sample, `tone` 559 s, `model` 341 s a corner, `cm`
188 s, `startup` 169 s, `trim` 164 s a sample, `gain` 86 s, `kick` 7 s, and `stb`, `op` and
`noise` about a second each.

While designing, one bench at one corner runs with
`make && signoff sim signoff/falmix.toml gain --corner tt`. A transistor two-tone at any corner,
which takes about 30 minutes on the extracted core, runs with `make twotone-CORNER` (for example
`make twotone-ss_hot`), and all five with `make twotone-all`. `make rfpath-pdhc` compares the RF
path with and without the PDHC at every corner, `make twotone-compare` compares the whole mixer
with and without it at tt by output IP3, and `make crossings` runs the short benches, start-up
and `cm` at the other crossings of the ranges on the extracted core. `make twotone-range` runs the
ss_hot two-tone at the top of the IREF and VCM ranges (22 uA, 0.725 V). `make rc-check` checks the
drawn core's wiring: it runs `op` and a closed-loop trim deck on signoff's RC extraction of the core
and on the capacitance-only one at ss_hot, ff_hot and ss_hot_bcs, and prints the differences
against their targets. `make rc-gain` runs the gain bench on the RC extraction at ff_hot, which
takes about an hour. `make trim-transistors` runs the production trim procedure (codes 7, 15 and 23,
the null, then the nearest code and its neighbours) on the transistors of the 10 mismatch samples
beside the model's code, in about two and a half hours with four runs at a time, keeping each
transistor run in `build/trim-transistors/cache`. `make p1db-transistors` measures the
transistors' 1 dB compression at tt and ss_hot beside the model's. `make datasheet` draws the datasheet's plots from the last sign-off run
(it needs matplotlib, which CI does not install because CI does not draw them).

The IP has no logic. The trim is five static pins through inverters inside the load, and nothing
is clocked or synthesised, so the kit's OpenROAD flow and the specification's logic fault do not
apply.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols (rfin, gm, pdhc, quad, load, lobuf, cmfb, bias) |
| `spice/` | hand-written levels above the leaves (`core`, `falmix`) |
| `benches/` | ngspice testbenches of the whole mixer, their post-processing and block benches; `benches/fit/` holds the block runs that fit the model and `benches/model/` the model's own decks, which `benches/model.py`, `benches/trim.py` and `benches/iip2check.py` drive |
| `model/` | the Verilog-A model (`falmix.va`), compiled by OpenVAF in `make` |
| `python/falmix/` | measurement code (records, coherent tones, intercept points), the model's fits and the trim search |
| `tests/` | unit tests, with synthetic records in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `layout/` | Magic script of the drawn core, EXTBlock fix-up, finger merging and the picture |
| `doc/` | datasheet, design review, design notes, the drawn core (`doc/core.png`, made by `make doc/core.png`) and the datasheet's plots (`doc/plots.py`) |
