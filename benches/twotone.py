#!/usr/bin/env python3
"""falmix two-tone on transistors beside the model at the same corner."""

import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import ERROR_LINE, RunError, Workspace, echoed  # noqa: E402
from falmix.twotone import deck_body, transistor_figures  # noqa: E402

folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
vcm = float(os.environ.get("SIGNOFF_VCM", 0.7))
iref = float(os.environ.get("SIGNOFF_IREF", 20e-6))

# Write the transistor deck: the bench deck with this corner's models and cells
Workspace(folder, model_only=True)
lines = ["falmix two-tone IIP3 on transistors", f".include {header}", f".include {netlist}",
         f".include {ROOT / 'spice' / 'falmix.spice'}", f".param vcm={vcm} iref={iref}"]
lines += deck_body((ROOT / "benches" / "twotone.sp").read_text(), ROOT / "benches")
(folder / "twotone_run.sp").write_text("\n".join(lines) + "\n")

# Start the transistor two-tone, then fit and run the model while it goes on
print("starting the transistor two-tone", flush=True)
started = time.time()
log = folder / "transistor.log"
environment = dict(os.environ, HOME=str(folder), PDK="ihp-sg13g2")
with open(log, "w") as handle:
    transistor = subprocess.Popen(["ngspice", "-b", "twotone_run.sp"], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, env=environment)
try:
    workspace = Workspace(folder / "model", header, netlist)
    parameters, _, _, _ = model.fit_corner(workspace, held=False)
    figures = model.twotone(workspace, "model", parameters, vcm)
    (workspace.folder / "model_twotone.dat").unlink()
    print(f"model done after {time.time() - started:.0f} s, waiting for the transistors", flush=True)
    code = transistor.wait()
except BaseException:
    transistor.kill()
    transistor.wait()
    raise

# Refuse a failed transistor run
text = log.read_text(errors="replace")
bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
if code != 0 or bad:
    raise RunError(f"transistor two-tone failed, rc {code}: {' | '.join(bad[:3])}; see {log}")
print(f"transistor two-tone done after {time.time() - started:.0f} s", flush=True)

# Transistor figures as the deck and its record give them
switch_least = echoed(text, "switch_vds_least_v")
pmos_margin = echoed(text, "pmos_margin_mv")
transistor_iip3, transistor_iip2, input1, input2 = transistor_figures(folder / "twotone.dat")
print(f"switch_vds_least_v = {switch_least:.4f}")
print(f"pmos_margin_mv = {pmos_margin:.2f}")
print(f"tone1_dbm = {input1:.2f}")
print(f"tone2_dbm = {input2:.2f}")
print(f"iip3_dbm = {transistor_iip3:.2f}")
print(f"iip2_dbm = {transistor_iip2:.2f}")

# Model beside the transistors
print(f"model_iip3_dbm = {figures['iip3']:.2f}")
print(f"iip3_model_error_db = {figures['iip3'] - transistor_iip3:.2f}")
