#!/usr/bin/env python3
"""Transistor P1dB at one corner beside the model's."""

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import Workspace  # noqa: E402
from falmix.fit import p1db_dbm  # noqa: E402

# Two small-signal levels for the reference gain, then 2 dB steps through compression
LEVELS_DBM = [-30, -24, -16, -14, -12, -10, -8, -6, -4, -2]

workspace = Workspace()
corner = model.corner_values()

# Run the gain deck at each level on the transistors
gains = []
for level in LEVELS_DBM:
    tag = f"gain{-level}"
    workspace.run("gain.sp", tag, dict(corner, code=model.BALANCED_CODE, rf1_dbm=level), outputs=["gain.dat"])
    record = workspace.folder / f"{tag}_gain.dat"
    gains.append(model.gain_db(record))
    record.unlink()
    print(f"transistor gain at {level} dBm: {gains[-1]:.3f} dB", flush=True)
transistor = p1db_dbm(LEVELS_DBM, gains)

# Fit the model and sweep it as the model bench does
parameters, _, _, _ = model.fit_corner(workspace, held=False)
model_gains = model.gain_sweep(workspace, parameters, corner["vcm"])
modelled = p1db_dbm(model.SWEEP_DBM, model_gains)

print(f"cg_transistor_db = {(gains[0] + gains[1]) / 2:.2f}")
print(f"p1db_transistor_dbm = {transistor:.2f}")
print(f"p1db_model_dbm = {modelled:.2f}")
print(f"p1db_difference_db = {modelled - transistor:.2f}")
record = dict(levels_dbm=LEVELS_DBM, gains_db=gains, p1db_dbm=transistor, model_levels_dbm=model.SWEEP_DBM,
              model_gains_db=model_gains, model_p1db_dbm=modelled)
(workspace.folder / "p1db.json").write_text(json.dumps(record, indent=1))
