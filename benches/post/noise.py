#!/usr/bin/env python3
"""DSB noise figure estimate split by where each source reaches the IF."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from falmix.noise import read_ascii_raw, running_split  # noqa: E402

# Ahead of the quad: the source, gm and the PDHC, whose flicker noise the running LO moves away
SOURCE = ["rgp", "rgn"]
# The drawn core's devices carry their gate net in their name; its other devices count behind
AHEAD = [".xcore.xgm.", ".xcore.xpdhc.", "_gp.", "_gn.", "_xpdhc_gap.", "_xpdhc_gan."]
BEHIND = [".xcore.", ".xcmfb.", ".xbias.", ".xlobuf.", "rnext", "rlop", "rlon"]

# Half of the source resistors' noise is the RF termination's, which is the mixer's own
path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise.raw"
print(f"reading {path}")
vectors = read_ascii_raw(path)
nf_dsb_db, shares = running_split(vectors, SOURCE, AHEAD, BEHIND, source_fraction=0.5)
print(f"nf_dsb_db = {nf_dsb_db:.2f}")
for group in ("source", "ahead", "behind"):
    print(f"share_{group}_pct = {100 * shares[group]:.1f}")
