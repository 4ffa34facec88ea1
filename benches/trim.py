#!/usr/bin/env python3
"""falmix trim sweep on one mismatch sample: fit, model IM2 at every code, keep the least."""

import json
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import Workspace  # noqa: E402
from falmix.sweep import run_codes, trim_steps  # noqa: E402
from falmix.trim import choose, search  # noqa: E402

started = time.time()
workspace = Workspace()
vcm = model.corner_values()["vcm"]

# Fit this sample at the balanced code, then its leakage to loaded transistor two-tones
parameters, _, shares, base = model.fit_corner(workspace, levels=model.SAMPLE_LEVELS_DBM, held=False)
parameters, _ = model.fit_trim(workspace, parameters, shares, base, vcm)
print(f"fit done after {time.time() - started:.0f} s", flush=True)

# Model two-tone at every code in one run, and the least IM2 of the 32
runs = run_codes(workspace, parameters, shares, vcm)
print(f"sweep done after {time.time() - started:.0f} s", flush=True)
result = choose(lambda code: runs[code])
chosen, alpha, beta = result["chosen"], result["alpha"], result["beta"]

# The three-point search of a real die, read from the same runs
searched = search(lambda code: runs[code])

# Trim step and range from the shares
steps = trim_steps(shares)

print(f"trim_code = {chosen}")
print(f"iip2_dbm = {runs[chosen]['iip2']:.2f}")
print(f"iip2_untrimmed_dbm = {runs[model.BALANCED_CODE]['iip2']:.2f}")
print(f"search_code = {searched['chosen']}")
print(f"search_iip2_dbm = {runs[searched['chosen']]['iip2']:.2f}")
print(f"trim_lsb_pct = {steps['lsb_pct']:.4f}")
print(f"trim_range_low_pct = {steps['range_low_pct']:.3f}")
print(f"trim_range_high_pct = {steps['range_high_pct']:.3f}")

# Keep the fit, the sweep and its affine fit for the datasheet
record = dict(parameters=parameters, shares=shares, chosen=chosen, search_chosen=searched["chosen"],
              alpha=[alpha.real, alpha.imag], beta=[beta.real, beta.imag],
              iip2={code: run["iip2"] for code, run in enumerate(runs)},
              im2=[[run["im2_phasor"].real, run["im2_phasor"].imag] for run in runs], steps=steps)
(workspace.folder / "trim.json").write_text(json.dumps(record, indent=1, default=float))
