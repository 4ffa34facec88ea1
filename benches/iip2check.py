#!/usr/bin/env python3
"""IIP2 of the model beside a transistor two-tone on one mismatch sample, balanced and trimmed."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import Workspace  # noqa: E402
from falmix.trim import search  # noqa: E402

PLAN = model.SHORT

workspace = Workspace()
vcm = model.corner_values()["vcm"]

# Fit this sample and search its code as the trim bench does, on the short plan's frequencies
parameters, _, shares, base = model.fit_corner(workspace, levels=model.SAMPLE_LEVELS_DBM, held=False)


def at_code(code):
    return model.twotone(workspace, f"code{code}", dict(parameters, share=shares[code]), vcm, plan=PLAN)


result = search(at_code)
runs, chosen = result["runs"], result["chosen"]

# Transistor two-tones at the balanced and the chosen code
(rf1, rf2), lo = PLAN["rf"], PLAN["lo"]
transistor = {}
for code in sorted({model.BALANCED_CODE, chosen}):
    values = dict(base, code=code, rf1_dbm=model.TWOTONE_DBM, rf2_dbm=model.TWOTONE_DBM, rf1_hz=rf1,
                  rf2_hz=rf2, lo_hz=lo, save_from=PLAN["start"] - 0.05e-6,
                  stop=PLAN["start"] + PLAN["length"] + 0.05e-6)
    workspace.run("iip2.sp", f"transistor{code}", values, outputs=["iip2.dat"])
    transistor[code] = model.twotone_figures(workspace.folder / f"transistor{code}_iip2.dat", PLAN)

print(f"trim_code = {chosen}")
for name, code in (("balanced", model.BALANCED_CODE), ("trimmed", chosen)):
    print(f"model_{name}_dbm = {runs[code]['iip2']:.2f}")
    print(f"transistor_{name}_dbm = {transistor[code]['iip2']:.2f}")
    print(f"difference_{name}_db = {runs[code]['iip2'] - transistor[code]['iip2']:.2f}")
print(f"transistor_iip3_dbm = {transistor[model.BALANCED_CODE]['iip3']:.2f}")
print(f"model_iip3_dbm = {runs[model.BALANCED_CODE]['iip3']:.2f}")
