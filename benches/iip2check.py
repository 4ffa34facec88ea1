#!/usr/bin/env python3
"""falmix trim on the transistors of one mismatch sample: the model's code and its neighbours."""

import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import Workspace  # noqa: E402
from falmix.sweep import run_codes  # noqa: E402
from falmix.trim import choose, continuous_null, fit_affine, neighbours  # noqa: E402

PLAN = model.SHORT

started = time.monotonic()
workspace = Workspace()
vcm = model.corner_values()["vcm"]

# Fit this sample, then its leakage to loaded transistor two-tones at the fit codes
parameters, _, shares, base = model.fit_corner(workspace, levels=model.SAMPLE_LEVELS_DBM, held=False)
parameters, transistor = model.fit_trim(workspace, parameters, shares, base, vcm, plan=PLAN)


# Sweep the model's code on the short plan's frequencies
runs = run_codes(workspace, parameters, shares, vcm, plan=PLAN)
result = choose(lambda code: runs[code])
chosen = result["chosen"]
model_null = continuous_null(result["alpha"], result["beta"])
print(f"model code {chosen}, continuous null {model_null:.2f}", flush=True)

# Transistors at the model's code and its neighbours, side by side
checked = neighbours(chosen)
missing = [code for code in checked if code not in transistor]
transistor.update(model.loaded_twotones(workspace, base, missing, PLAN))
for code in sorted(transistor):
    print(f"transistor code {code}: IIP2 {transistor[code]['iip2']:.2f} dBm", flush=True)

# Transistors' null from the three checked codes, or from every run at an end of the range
affine_codes = checked if len(checked) == 3 else sorted(transistor)
alpha, beta, residual = fit_affine(affine_codes, [transistor[code]["im2_phasor"] for code in affine_codes])
transistor_null = continuous_null(alpha, beta)
print(f"transistor continuous null {transistor_null:.2f}, affine residual {residual:.3g}")

others = [code for code in checked if code != chosen]
best_neighbour = max(transistor[code]["iip2"] for code in others)
print(f"trim_code = {chosen}")
print(f"transistor_trimmed_dbm = {transistor[chosen]['iip2']:.2f}")
print(f"neighbour_margin_db = {transistor[chosen]['iip2'] - best_neighbour:.2f}")
print(f"null_distance_codes = {abs(model_null - transistor_null):.2f}")
print(f"model_null_code = {model_null:.2f}")
print(f"transistor_null_code = {transistor_null:.2f}")
print(f"model_trimmed_dbm = {result['runs'][chosen]['iip2']:.2f}")
print(f"model_balanced_dbm = {result['runs'][model.BALANCED_CODE]['iip2']:.2f}")
print(f"transistor_balanced_dbm = {transistor[model.BALANCED_CODE]['iip2']:.2f}")
print(f"transistor_iip3_dbm = {transistor[model.BALANCED_CODE]['iip3']:.2f}")
print(f"model_iip3_dbm = {result['runs'][model.BALANCED_CODE]['iip3']:.2f}")
print(f"sample run time {(time.monotonic() - started) / 60:.1f} min")
