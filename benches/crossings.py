#!/usr/bin/env python3
"""Whole-mixer benches at the crossings of the specification's ranges."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "crossings"

# process, temperature, supply, resistors and capacitors; slow transistors with fast passives
# at 85 C and 1.08 V is a sign-off corner (ss_hot_bcs) and runs in CI
CASES = {
    "slow_cold_high": ("ss", -40, 1.32, "wcs"),
    "fast_hot_low": ("ff", 85, 1.08, "bcs"),
    "fast_cold_wcs_passives": ("ff", -40, 1.32, "wcs"),
}
PRINT = threading.Lock()
FIGURES = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+|nan|inf)(?=,|$)")


def write_config():
    # Add the crossings as corners of a copy of the sign-off configuration, so that the benches run
    # on the same extracted core and blocks as the sign-off
    text = (ROOT / "signoff" / "falmix.toml").read_text()
    for name, (process, temp, vdd, passives) in CASES.items():
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                 f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\nparams = {{vcm = 0.7}}\n')
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "falmix.toml"
    config.write_text(text)
    return config


def run(config, bench, case):
    vdd = CASES[case][2]
    out = FOLDER / f"{case}-{bench}"
    with PRINT:
        print(f"running {bench} at {case}", flush=True)

    # Nominal IREF and VCM only, one core a run
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", case, "--samples", "0",
               "-j", "1", "--at", f"vdd={vdd}", "--at", "iref=20e-6", "--at", "vcm=0.7", "--out", str(out)]
    log = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(log.stdout + log.stderr)
    lines = [line for line in log.stdout.splitlines() if line.startswith(f"{bench} {case}")]
    if len(lines) != 1:
        return bench, case, None, f"{len(lines)} result lines, see {out / 'sim.log'}"
    figures = dict(FIGURES.findall(lines[0].partition(": ")[2].replace(", ", ",")))
    if not figures:
        return bench, case, None, lines[0].partition(": ")[2][:200]
    return bench, case, {name: float(value) for name, value in figures.items()}, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default="gain,op,stb,kick,startup,cm")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    config = write_config()
    jobs = [(b, c) for c in args.cases.split(",") for b in args.benches.split(",")]

    # Run every bench at every crossing, one ngspice thread each
    failed = False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for bench, case, figures, error in pool.map(lambda job: run(config, *job), jobs):
            with PRINT:
                if error:
                    failed = True
                    print(f"{case} {bench}: FAILED, {error}", flush=True)
                    continue
                print(f"{case} {bench}: " + ", ".join(f"{k}={v:.4g}" for k, v in figures.items()), flush=True)
                (FOLDER / f"{case}-{bench}" / "figures.txt").write_text(
                    "".join(f"{k} = {v}\n" for k, v in figures.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
