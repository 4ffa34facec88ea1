#!/usr/bin/env python3
"""DSB noise figure estimate split by where each source reaches the IF."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from falmix.noise import read_ascii_raw, rf_split  # noqa: E402

# Source resistors at 290 K
SOURCE = ["rsrcp", "rsrcn"]
# Ahead of the quad: the RF input, gm and the PDHC; the drawn core's devices carry their gate net
AHEAD = [".xrfin.", ".xcore.xgm.", ".xcore.xpdhc.", "_gp.", "_gn.", "_xpdhc_gap.", "_xpdhc_gan."]
BEHIND = [".xcore.", ".xcmfb.", ".xbias.", ".xlobuf.", "rnext", "rlop", "rlon"]
# gm pair, whose drain noise takes the signal current's path to the IF
REFERENCE = [".xcore.xgm.", "_gp.", "_gn."]

folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
print(f"reading {folder / 'noise.raw'} and {folder / 'noise_rf.raw'}")
low = read_ascii_raw(folder / "noise.raw")
rf = read_ascii_raw(folder / "noise_rf.raw")
nf_dsb_db, shares = rf_split(low, rf, SOURCE, AHEAD, BEHIND, REFERENCE)
print(f"nf_dsb_db = {nf_dsb_db:.2f}")
for group in ("source", "ahead", "behind"):
    print(f"share_{group}_pct = {100 * shares[group]:.1f}")
