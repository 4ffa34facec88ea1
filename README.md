# falmix

falmix is a double-balanced Gilbert-cell downconversion mixer for the receive path of a low-IF
radio on IHP SG13G2. It converts a 2 GHz RF input to a 500 kHz IF from a 1.2 V supply
(1.08 to 1.32 V, -40 to 85 C). Its transconductor carries post-distortion harmonic cancellation
(PDHC): a cross-coupled pair in weak inversion at the transconductor drains cancels the pair's
third-order distortion. The IF load is rsil resistors with degenerated PMOS current sources, a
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

The figures below come from `signoff sim signoff/falmix.toml BENCH --corner CORNER` at the five
corners of the specification (tt; ss_cold and ss_hot at 1.08 V; ff_hot and ff_cold at 1.32 V).
"Extracted" means the drawn core (`layout/core.tcl`, Magic extraction with capacitance, fingers
merged) inside the schematic of the other blocks. "Model" means the Verilog-A model fitted by
block runs of that netlist at the same corner or mismatch sample (`model`, `trim`). Every figure
below is from the CI run of `bash .ci/run` on a clean clone unless another command is named.

| row | limit | result | worst corner | source |
|---|---|---|---|---|
| 50 MHz IF tone over other IF components (bench `gain`) | at least 40 dB | 75.1 to 92.7 dB | ss_cold | extracted |
| Conversion gain at 50 MHz IF (bench `gain`) | at least 6 dB | 7.39 to 9.69 dB | ff_hot | extracted |
| Gain at ff_hot with 1.08 V (bench `gain`, project row) | at least 6 dB | 6.84 dB | | extracted |
| Power at tt (bench `gain`) | at most 10 mW | 6.67 mW | tt only | extracted |
| IF common mode (bench `cm`) | 0.65 to 0.75 V | 0.702 to 0.706 V | ff_hot | extracted |
| IF common mode after power-up (bench `startup`) | 0.65 to 0.75 V | 0.702 to 0.706 V | ff_hot | extracted |
| CMFB phase margin (bench `stb`) | at least 55 deg | 80.1 to 81.7 deg | ss_cold | extracted |
| IIP3, transistor two-tone at tt and ss_hot (bench `twotone`, in `.ci/run`) | at least -3 dBm | +3.49 dBm at tt, +1.83 dBm at ss_hot | ss_hot | extracted |
| IIP3, transistor two-tones at the other corners (`make twotone-CORNER`) | at least -3 dBm | +2.65 (ss_cold), +3.93 (ff_hot), +4.85 dBm (ff_cold) | | extracted |
| 500 kHz IF tone over other IF components (bench `tone`, tt) | at least 40 dB | 64.8 dB | tt only | extracted |
| IIP3 at every corner (bench `model`) | at least -3 dBm | +2.28 to +7.64 dBm, +6.02 dBm at tt | ss_cold | model |
| IIP2 after trim, worst of 10 samples (bench `trim`) | at least 55 dBm | 70.26 to 79.95 dBm, codes 8 to 22 | sample 1 | model |
| IIP2 before trim, code 15 (bench `trim`) | at least 55 dBm (stretch) | 46.38 to 62.50 dBm, missed | sample 4 | model |
| Model gain against transistors (bench `model`) | at most 1 dB | 0.07 to 0.24 dB | ss_hot | model against extracted |
| DSB noise figure at 500 kHz (bench `noise`, estimate) | at most 14 dB (stretch) | 13.1 to 18.4 dB | ss_hot | extracted |
| Input 1 dB compression (bench `model`) | at least -12 dBm (stretch) | -5.41 to -3.33 dBm | ss_hot | model |

The project's own rows (extracted, and model where the row says so):

| row | limit | result | worst corner |
|---|---|---|---|
| CMFB unity-gain frequency (bench `stb`) | at least 5 MHz | 12.9 to 16.6 MHz | ff_hot |
| Angle of T/(1+T) at 400 kHz (bench `stb`) | at most 3 deg | 1.42 to 1.73 deg | ss_hot |
| Common-mode settling, windows 0.5 us apart (bench `cm`) | at most 2 mV | 2.5 uV | ss_hot |
| LO swing at the quad gates (bench `gain`) | 0.5 to 0.7 V peak differential | 0.541 to 0.617 V | ff_hot |
| PDHC mean current at tt (bench `gain`) | 10 to 50 uA | 12.6 uA | tt only |
| Least quad V_DS (bench `gain`) | at least 0.15 V | 0.274 to 0.329 V | ss_cold |
| Least switch V_DS and PMOS margin over the two-tone (bench `twotone`) | printed | 0.100 to 0.199 V and 55.7 to 386 mV | ss_cold (V_DS), ss_hot (PMOS) |
| Saturation margin of load PMOS and OTA (bench `op`) | at least 50 mV | 61.7 to 130.8 mV | ss_cold |
| X-node imbalance after a kick, LO stopped (bench `kick`) | at most 1 mV | 0.77 uV | ss_hot |
| Mismatch, 10 samples at tt (`op`, `stb`, `kick`) | IF common mode within 25 mV, margins as above | 0.702 to 0.706 V, 107.9 mV, 79.9 deg, 0.41 uV | |
| PDHC share of the model IIP3 at equal gain (bench `model`) | at least 0.01 dB | -0.04 to +0.01 dB, missed at four corners | ff_hot |
| Transistor IIP2 on mismatch samples 1 and 2, code 15 (bench `iip2check`, stretch) | at least 55 dBm | 54.72 and 61.44 dBm (model 47.41 and 61.88 dBm) | sample 1 |
| The same at the model's chosen codes 21 and 14 (bench `iip2check`, stretch) | at least 55 dBm | 68.38 and 58.27 dBm (model 70.67 and 77.20 dBm) | sample 2 |

The model against the transistor two-tones (bench `model` beside `twotone` and
`make twotone-CORNER`, same extracted core):

| corner | model IIP3 | transistor IIP3 | model minus transistor |
|---|---|---|---|
| tt | +6.02 dBm | +3.49 dBm | +2.53 dB |
| ss_cold | +2.28 dBm | +2.65 dBm | -0.37 dB |
| ss_hot | +3.20 dBm | +1.83 dBm | +1.37 dB |
| ff_hot | +6.20 dBm | +3.93 dBm | +2.27 dB |
| ff_cold | +7.64 dBm | +4.85 dBm | +2.79 dB |

The model leaves out the dependence of the conversion on the IF swing, so it reads up to 2.8 dB
high; the transistors meet the row at every corner on their own. The PDHC share row is open with
its three recorded attempts (`doc/design_notes.md`, Model).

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
clean clone with 8 cores and an empty HOME it took 59 min 51 s (256 min of CPU): 48.6 min of
benches, whose critical path is the two transistor two-tones (1960 s at tt and 2084 s at ss_hot
on the loaded machine), then 9.1 min of planted faults, most of it the trim search on 10 samples.
This is twice the 30 minutes that CI aims at. One run of each bench at tt took: `twotone` 1710 s
alone and about 2000 s beside the others, `iip2check` 968 s a sample, `tone` 559 s, `model`
341 s a corner, `cm` 188 s, `startup` 169 s, `trim` 164 s a sample, `gain` 86 s, `kick` 7 s, and
`stb`, `op` and `noise` about a second each.

While designing, one bench at one corner runs with
`make && signoff sim signoff/falmix.toml gain --corner tt`. A transistor two-tone at any corner,
which takes about 30 minutes on the extracted core, runs with `make twotone-CORNER` (for example
`make twotone-ss_hot`), and all five with `make twotone-all`. `make rfpath-pdhc` compares the RF
path with and without the PDHC at every corner, `make twotone-compare` compares the whole mixer
with and without it at tt by output IP3, and `make crossings` runs the short benches at the
crossings of the ranges. `make trim-sweep` runs every trim code through the model on the 10
mismatch samples, and `make datasheet` draws the datasheet's plots from the last sign-off run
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
