#!/usr/bin/env python3
"""falmix trim on one mismatch sample: fit, model IM2 against the code, the least kept."""

import json
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import Workspace  # noqa: E402
from falmix.trim import choose, pick_least  # noqa: E402

started = time.monotonic()
workspace = Workspace()
vcm = model.corner_values()["vcm"]

# Fit this sample at the balanced code, then its leakage to loaded transistor two-tones
parameters, _, shares, base = model.fit_corner(workspace, levels=model.SAMPLE_LEVELS_DBM, held=False)
parameters, _ = model.fit_trim(workspace, parameters, shares, base, vcm)


def at_code(code):
    return model.twotone(workspace, f"code{code}", model.at_code(parameters, shares, code), vcm)


# Model IM2 against the code, the least kept
result = choose(at_code)
runs, alpha, beta = result["runs"], result["alpha"], result["beta"]
predicted, chosen = result["predicted"], result["chosen"]
print(f"affine residual {result['residual']:.3g}")

# Recorded sweep (make trim-sweep): every code by a model run, against the search
if os.environ.get("FALMIX_TRIM_SWEEP"):
    for code in range(32):
        if code not in runs:
            runs[code] = at_code(code)
    swept = pick_least({code: abs(runs[code]["im2_phasor"]) for code in range(32)})
    print(f"sweep_code = {swept}")
    print(f"sweep_iip2_dbm = {runs[swept]['iip2']:.2f}")

print(f"predicted_code = {predicted}")
print(f"trim_code = {chosen}")
print(f"iip2_dbm = {runs[chosen]['iip2']:.2f}")
print(f"iip2_untrimmed_dbm = {runs[model.BALANCED_CODE]['iip2']:.2f}")
print(f"sample run time {(time.monotonic() - started) / 60:.1f} min")

record = dict(parameters=parameters, shares=shares, predicted=predicted, chosen=chosen,
              alpha=[alpha.real, alpha.imag], beta=[beta.real, beta.imag],
              iip2={code: runs[code]["iip2"] for code in sorted(runs)})
(workspace.folder / "trim.json").write_text(json.dumps(record, indent=1, default=float))
