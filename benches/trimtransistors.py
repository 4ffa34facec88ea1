#!/usr/bin/env python3
"""Trim search on the transistors of one mismatch sample, beside the model's code."""

import argparse
import concurrent.futures
import contextlib
import fcntl
import json
import os
import pathlib
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import FIT_DECKS, Workspace  # noqa: E402
from falmix.transistortrim import RunCache, read_result, run_key, sample_table, summary_table  # noqa: E402
from falmix.sweep import run_codes  # noqa: E402
from falmix.trim import SEARCH_CODES, best_code, choose, continuous_null, fit_affine, neighbours, search  # noqa: E402

PLAN = model.SHORT
RESULTS = ROOT / "build" / "trim-transistors"

# A transistor two-tone takes about 7 minutes, and signoff empties its run folder on every run.
# Each sample's runs are therefore kept in build/ by code, and reused while the header, netlist,
# decks and parameters hash to the same key, so a rerun after a model change only runs new codes.
CACHE = RESULTS / "cache"


@contextlib.contextmanager
def slot():
    """Hold one of the ngspice slots that every sample of this bench shares."""
    count = int(os.environ.get("FALMIX_NGSPICE_SLOTS", "3"))
    folder = RESULTS / "slots"
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(2)


def tabulate():
    paths = sorted(RESULTS.glob("sample_*.json"))
    results = sorted((read_result(path) for path in paths), key=lambda result: result["sample"])
    for result in results:
        print("\n".join(sample_table(result)) + "\n")
    print("\n".join(summary_table(results)))


def main():
    sample = int(os.environ["SIGNOFF_SEED"])
    workspace = Workspace()
    corner = model.corner_values()
    cache = RunCache(CACHE / f"sample_{sample}.json", sample)
    lock = threading.Lock()
    runs = {}

    # Fit the model as the trim bench does, one ngspice at a time
    def model_fit():
        with slot():
            parameters, _, shares, base = model.fit_corner(workspace, levels=model.SAMPLE_LEVELS_DBM, held=False)
        return parameters, shares, base

    # Fit the trim leakage to the transistor runs at hand, then sweep every code
    def model_sweep(parameters, shares, base):
        fitted = {code: runs[code] for code in model.TRIM_FIT_CODES}
        with slot():
            parameters, _ = model.fit_trim(workspace, parameters, shares, base, corner["vcm"], transistor=fitted)
            swept = run_codes(workspace, parameters, shares, corner["vcm"])
        for record in workspace.folder.glob("*_twotone.dat"):
            record.unlink()
        return choose(lambda code: swept[code])

    # Run one code on the transistors, or take it from the cache
    def transistor(code):
        with lock:
            if code in runs:
                return runs[code]
        folder = Workspace(folder=workspace.folder / f"transistor{code}")
        (rf1, rf2), lo = PLAN["rf"], PLAN["lo"]
        values = dict(corner, code=code, rf1_dbm=model.TWOTONE_DBM, rf2_dbm=model.TWOTONE_DBM, rf1_hz=rf1,
                      rf2_hz=rf2, lo_hz=lo, save_from=PLAN["start"] - 0.05e-6,
                      stop=PLAN["start"] + PLAN["length"] + 0.05e-6)
        key = run_key(sample, [folder.header, folder.netlist, FIT_DECKS / "iip2.sp", FIT_DECKS / "blocks.spice",
                               folder.folder / "top.spice"], dict(values, plan=PLAN))
        with lock:
            found = cache.get(code, key)
        if found is None:
            with slot():
                started = time.time()
                folder.run("iip2.sp", "twotone", values, outputs=["iip2.dat"])
            record = folder.folder / "twotone_iip2.dat"
            figures = model.twotone_figures(record, PLAN)
            record.unlink()
            with lock:
                cache.put(code, key, figures["iip2"], figures["im2_phasor"])
                found = cache.get(code, key)
            print(f"sample {sample} code {code}: ran in {(time.time() - started) / 60:.1f} min", flush=True)
        else:
            print(f"sample {sample} code {code}: from the cache", flush=True)
        with lock:
            runs[code] = found
        return found

    def run_all(codes):
        with concurrent.futures.ThreadPoolExecutor(len(codes)) as pool:
            list(pool.map(transistor, codes))

    with concurrent.futures.ThreadPoolExecutor(1) as background:
        modelled = background.submit(model_fit)

        # Start the three fit codes together, then the predicted code and its neighbours together
        run_all(list(SEARCH_CODES))
        swept = background.submit(model_sweep, *modelled.result())
        alpha, beta, _ = fit_affine(list(SEARCH_CODES), [runs[code]["im2_phasor"] for code in SEARCH_CODES])
        run_all(neighbours(best_code(alpha, beta)))
        found = search(transistor)
        model_result = swept.result()

    # Put the transistors at the model's code as well
    model_code = model_result["chosen"]
    transistor(model_code)

    result = dict(sample=sample, plan=PLAN,
                  runs={str(code): dict(iip2=runs[code]["iip2"],
                                        im2=[runs[code]["im2_phasor"].real, runs[code]["im2_phasor"].imag])
                        for code in sorted(runs)},
                  alpha=[found["alpha"].real, found["alpha"].imag], beta=[found["beta"].real, found["beta"].imag],
                  residual=found["residual"], null=continuous_null(found["alpha"], found["beta"]),
                  predicted=found["predicted"], chosen=found["chosen"], model_code=model_code,
                  model_predicted=model_result["predicted"],
                  model_iip2={str(code): run["iip2"] for code, run in sorted(model_result["runs"].items())})
    text = json.dumps(result, indent=1)
    (workspace.folder / "trim_transistors.json").write_text(text)
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"sample_{sample}.json").write_text(text)

    # Print the table, then the figures
    checked = read_result(RESULTS / f"sample_{sample}.json")
    print("\n".join(sample_table(checked)))
    print(f"null_code = {checked['null']:.3f}")
    print(f"transistor_code = {checked['chosen']}")
    print(f"transistor_iip2_dbm = {runs[checked['chosen']]['iip2']:.2f}")
    print(f"model_code = {model_code}")
    print(f"transistor_at_model_code_dbm = {runs[model_code]['iip2']:.2f}")
    print(f"transistor_balanced_dbm = {runs[model.BALANCED_CODE]['iip2']:.2f}")
    print(f"model_trimmed_dbm = {model_result['runs'][model_code]['iip2']:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="store_true", help="print the table of every sample in build/ and stop")
    if parser.parse_args().table:
        tabulate()
    else:
        main()
