#!/usr/bin/env python3
"""Whole-mixer benches at the crossings of the specification's ranges."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# process, temperature, supply, resistors, capacitors
CASES = {
    "slow_cold_high": ("ss", -40, 1.32, "wcs", "wcs"),
    "fast_hot_low": ("ff", 85, 1.08, "bcs", "bcs"),
    "slow_hot_bcs_passives": ("ss", 85, 1.08, "bcs", "bcs"),
    "fast_cold_wcs_passives": ("ff", -40, 1.32, "wcs", "wcs"),
}
POSTS = {"gain": "benches/post/gain.py", "twotone": "benches/post/twotone.py",
         "tone": "benches/post/tone.py", "noise": "benches/post/noise.py"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def write_deck(bench, case, folder):
    process, temp, vdd, res, cap = CASES[case]
    text = (ROOT / "benches" / f"{bench}.sp").read_text()

    # Point the models at the kit and the includes at the project
    text = text.replace("cornerMOSlv.lib mos_tt", f"{MODELS}/cornerMOSlv.lib mos_{process}")
    text = text.replace("cornerRES.lib res_typ", f"{MODELS}/cornerRES.lib res_{res}")
    text = text.replace("cornerCAP.lib cap_typ", f"{MODELS}/cornerCAP.lib cap_{cap}")
    text = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {(ROOT / 'benches' / m.group(1)).resolve()}",
                  text, flags=re.M)
    text, count = re.subn(r"^\.param vdd=1\.2", f".param vdd={vdd}", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{bench}: no '.param vdd=1.2' line to set the supply")
    lines = text.splitlines()
    lines.insert(1, f".lib {MODELS}/cornerMOShv.lib mos_{process}")
    lines.insert(2, f".temp {temp}")
    lines.insert(3, ".option seed=1")
    # Load the kit's compiled models, one thread a run
    init = (MODELS.parent / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")

    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(bench, case):
    folder = ROOT / "build" / "crossings" / f"{case}-{bench}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(bench, case, folder)
    print(f"running {bench} at {case}", flush=True)
    environment = {**os.environ, "PDK_ROOT": str(MODELS.parents[3]), "PDK": "ihp-sg13g2"}
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         env=environment)
    output = log.stdout
    if log.returncode != 0:
        return bench, case, None, f"ngspice exited with {log.returncode}"
    if bench in POSTS:
        post = subprocess.run([sys.executable, str(ROOT / POSTS[bench])], cwd=ROOT, capture_output=True,
                              text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
        if post.returncode != 0:
            return bench, case, None, f"post exited with {post.returncode}: {post.stderr.strip()[-200:]}"
        output += post.stdout
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    (folder / "figures.txt").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    return bench, case, figures, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default="gain,op,stb,kick")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    jobs = [(b, c) for c in args.cases.split(",") for b in args.benches.split(",")]

    # Run every bench at every crossing, one ngspice thread each
    failed = False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for bench, case, figures, error in pool.map(lambda job: run(*job), jobs):
            if error:
                failed = True
                print(f"{case} {bench}: FAILED, {error}", flush=True)
            else:
                print(f"{case} {bench}: " + ", ".join(f"{k}={v:.4g}" for k, v in figures.items()), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
