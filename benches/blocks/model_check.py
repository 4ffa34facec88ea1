#!/usr/bin/env python3
"""Behavioural model checks: closed-form gain, product growth, time step."""

import argparse
import math
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from falmix.intercept import available_power_dbm, db, open_peak_for_dbm  # noqa: E402
from falmix.records import read_record  # noqa: E402
from falmix.tones import tone_amplitudes  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "model_check.sp"
FOLDER = ROOT / "build" / "model"
START, LENGTH = 0.5e-6, 10e-6
RF1, RF2, LO = 2.0e9, 2.0004e9, 1.9995e9
IF1, IF2 = RF1 - LO, RF2 - LO
LINEAR = {"a2": 0, "a3": 0, "a5": 0, "vos_p": 0, "vos_n": 0, "share": 0.5}
IMBALANCE = {"vos_p": "3m", "vos_n": "-3m"}
TRANSISTOR_OPTIONS = "method=gear reltol=1e-4"


def deck_params():
    values = {}
    for line in DECK.read_text().splitlines():
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                values[key] = value
    return values


def number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[pnumk])?", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def write_deck(name, params, options):
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".param"):
            for key, value in params.items():
                line = re.sub(rf"(?<=\s){key}=\S+", f"{key}={value}", line)
        elif line.startswith(".options") and options:
            line = f".options {options}"
        lines.append(line.replace("model_check.dat", f"{name}.dat"))
    deck = FOLDER / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(name, params, options=None):
    """Run one variant of the deck; return its record and the CPU seconds of ngspice."""
    unknown = set(params) - set(deck_params())
    if unknown:
        raise SystemExit(f"no .param {', '.join(sorted(unknown))} in {DECK.name}")
    deck = write_deck(name, params, options)
    print(f"running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(FOLDER / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise SystemExit(f"{name}: ngspice failed, see {FOLDER / (name + '.log')}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    time, ifd, emf = read_record(FOLDER / f"{name}.dat", ["time", "ifd", "emf"])
    return time, ifd, emf, cpu


def tones(record):
    time, ifd, emf, _ = record
    emf1, emf2 = tone_amplitudes(time, emf, START, LENGTH, [RF1, RF2], points=1 << 22)
    out1, out2, low, high, im2 = tone_amplitudes(
        time, ifd, START, LENGTH, [IF1, IF2, 2 * IF1 - IF2, 2 * IF2 - IF1, IF2 - IF1])
    return {"emf1": emf1, "emf2": emf2, "out1": out1, "out2": out2,
            "im3": max(low, high), "im2": im2}


def switching_fundamental(drive):
    """Cosine coefficient at the LO of tanh(drive cos theta)."""
    theta = (np.arange(1 << 16) + 0.5) * (2 * math.pi / (1 << 16))
    return 2 * np.mean(np.tanh(drive * np.cos(theta)) * np.cos(theta))


def closed_form(values, frequency):
    """Switching fundamental s1 and differential IF impedance |Z| of the deck's values."""
    b1, r_d, c_l = (number(values[key]) for key in ("b1", "r_d", "c_l"))
    lo_gain, vsw = number(values["lo_gain"]), number(values["vsw"])

    # LO amplitude at the pins: 0 dBm from 100 ohm into r_lo = 100 ohm
    lo_pins = open_peak_for_dbm(0) / 2
    s1 = switching_fundamental(lo_gain * lo_pins / vsw)

    # Pin loads, R_D, the bench's 20 kohm and half of each pin's caps
    admittance = b1 / 2 + 1 / r_d + 1 / 20e3 + 2j * math.pi * frequency * (c_l + 1e-12) / 2
    return s1, 1 / abs(admittance)


def check_gain(values):
    """Small-signal conversion gain from the RF pins against s1 (a1/2) |Z| / 2."""
    record = run("gain", {**LINEAR, "rf1_dbm": -40, "rf2_dbm": -40})
    level = tones(record)
    a1 = number(values["a1"])
    for tone, rf, out, emf in ((1, RF1, level["out1"], level["emf1"]), (2, RF2, level["out2"], level["emf2"])):
        s1, impedance = closed_form(values, rf - LO)

        # Mixing with the LO fundamental halves the product at the difference frequency
        expected = s1 * a1 / 2 * impedance / 2
        measured = out / (emf / 2)
        measured_set = out / (open_peak_for_dbm(-40) / 2)
        print(f"tone{tone}: input_dbm = {available_power_dbm(emf):.3f}, s1 = {s1:.5f}, "
              f"if_hz = {rf - LO:.0f}, z_ohm = {impedance:.1f}")
        print(f"tone{tone}: gain_closed_db = {db(expected):.3f}, gain_sim_db = {db(measured):.3f}, "
              f"error_db = {db(measured) - db(expected):+.3f}, "
              f"error_at_set_emf_db = {db(measured_set) - db(expected):+.3f}")


def check_products(values):
    """IM3 against input level, and IM2 with and without an imbalance."""
    a3 = number(values["a3"])
    s1, impedance = closed_form(values, 2 * (RF1 - LO) - (RF2 - LO))
    levels = (-25, -20, -15)
    im3 = []
    for level in levels:
        found = tones(run(f"im3_{-level}dbm", {"rf1_dbm": level, "rf2_dbm": level}))
        im3.append(db(found["im3"]))

        # Odd part of g on each half of the RF: a3 v^3 / 4 across the pair
        amplitude = open_peak_for_dbm(level) / 2
        expected = s1 / 2 * abs(a3) / 4 * 3 / 4 * amplitude ** 3 * impedance / 2
        print(f"input_dbm = {available_power_dbm(found['emf1']):.2f}, tone_dbv = {db(found['out1']):.2f}, "
              f"im3_dbv = {im3[-1]:.2f}, im3_closed_dbv = {db(expected):.2f}")
    slopes = np.diff(im3) / np.diff(levels)
    print("im3_slope_db_per_db = " + ", ".join(f"{slope:.3f}" for slope in slopes))

    cases = {
        "im2_balanced": {},
        "im2_offsets": IMBALANCE,
        "im2_share": {"share": 0.6},
        "im2_offsets_share_no_a2": {**IMBALANCE, "share": 0.6, "a2": 0},
    }
    for name, params in cases.items():
        found = tones(run(name, params))
        print(f"{name}: tone_dbv = {db(found['out1']):.2f}, im2_dbv = {db(found['im2']):.2f}")


def check_step():
    """CPU time and products at two maximum steps, with the deck's options and the transistor benches'."""
    for label, options in (("deck", None), ("transistor", TRANSISTOR_OPTIONS)):
        found = {}
        for step in ("15p", "25p"):
            record = run(f"step_{label}_{step}", {**IMBALANCE, "max_step": step}, options)
            found[step] = tones(record)
            print(f"{label} options, max_step = {step}: cpu_s = {record[3]:.1f}, points = {record[0].size}, "
                  f"tone_dbv = {db(found[step]['out1']):.3f}, im3_dbv = {db(found[step]['im3']):.3f}, "
                  f"im2_dbv = {db(found[step]['im2']):.3f}")
        for key in ("out1", "im3", "im2"):
            print(f"{label} options: {key}_change_db = {db(found['25p'][key]) - db(found['15p'][key]):+.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("checks", nargs="*", help="gain, products or step (default: all three)")
    checks = parser.parse_args().checks or ["gain", "products", "step"]
    unknown = set(checks) - {"gain", "products", "step"}
    if unknown:
        parser.error(f"unknown check {', '.join(sorted(unknown))}")
    if not (FOLDER / "falmix.osdi").exists():
        sys.exit(f"no {FOLDER / 'falmix.osdi'}, run make model first")
    spiceinit = FOLDER / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\n")
    values = deck_params()
    if "gain" in checks:
        check_gain(values)
    if "products" in checks:
        check_products(values)
    if "step" in checks:
        check_step()


if __name__ == "__main__":
    main()
