#!/usr/bin/env python3
"""falmix model at one corner: fit, model two-tone, P1dB and gain against the transistors."""

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import Workspace  # noqa: E402
from falmix.fit import p1db_dbm  # noqa: E402

workspace = Workspace()
vcm = model.corner_values()["vcm"]

# Fit from the block runs
parameters, held_gm, shares, base = model.fit_corner(workspace)
for name, value in sorted(parameters.items()):
    print(f"fit {name} {value:.6g}")

# Transistor gain at 2.05 GHz against 2.0 GHz
workspace.run("gain.sp", "gain", base, outputs=["gain.dat"])
cg_transistor = model.gain_db(workspace.folder / "gain_gain.dat")

# Model gain sweep, two-tone with the PDHC fit and with the held fit at equal gain
gains = model.gain_sweep(workspace, parameters, vcm)
coupled = model.twotone(workspace, "coupled", parameters, vcm)
held = model.twotone(workspace, "held", model.equal_gain(parameters, held_gm), vcm)

print(f"cg_transistor_db = {cg_transistor:.2f}")
print(f"cg_model_db = {gains[0]:.2f}")
print(f"cg_error_db = {abs(gains[0] - cg_transistor):.2f}")
print(f"iip3_dbm = {coupled['iip3']:.2f}")
print(f"iip2_dbm = {coupled['iip2']:.2f}")
print(f"iip3_held_dbm = {held['iip3']:.2f}")
print(f"pdhc_share_db = {coupled['iip3'] - held['iip3']:.2f}")
print(f"p1db_dbm = {p1db_dbm(model.SWEEP_DBM, gains):.2f}")

# Keep the fit and the curves for the datasheet
record = dict(parameters=parameters, held_gm=held_gm, shares=shares, sweep_dbm=model.SWEEP_DBM,
              gains_db=gains, cg_transistor_db=cg_transistor, iip3_dbm=coupled["iip3"],
              iip3_held_dbm=held["iip3"])
(workspace.folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
