#!/usr/bin/env python3
"""IF common-mode response to the VCM step."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from falmix.records import read_run_record  # noqa: E402
from falmix.step import step_response  # noqa: E402

LO_PERIOD = 1 / 2.0e9
STEP_V = 10e-3

time, cm = read_run_record("cm.dat", ["time", "cm"])

# Step up at 1.0 us, back down at 1.2 us
edges = {
    "up": (1.0e-6, (0.9e-6, 1.0e-6), (1.15e-6, 1.2e-6), STEP_V),
    "down": (1.2e-6, (1.15e-6, 1.2e-6), (1.4e-6, 1.49e-6), -STEP_V),
}
worst_overshoot, worst_settle = 0.0, 0.0
for name, (edge, before, after, expected) in edges.items():
    overshoot, settle = step_response(time, cm, edge, before, after, LO_PERIOD, expected)
    print(f"cm_step_{name}_overshoot_pct = {overshoot:.2f}")
    print(f"cm_step_{name}_settle_ns = {settle * 1e9:.1f}")
    worst_overshoot, worst_settle = max(worst_overshoot, overshoot), max(worst_settle, settle)

print(f"cm_step_overshoot_pct = {worst_overshoot:.2f}")
print(f"cm_step_settle_ns = {worst_settle * 1e9:.1f}")
