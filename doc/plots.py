#!/usr/bin/env python3
"""Datasheet plots from the sign-off records."""

import argparse
import csv
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from falmix import model  # noqa: E402
from falmix.blockruns import RunError, Workspace  # noqa: E402
from falmix.intercept import available_power_dbm, db  # noqa: E402
from falmix.records import read_record  # noqa: E402
from falmix.tones import spectrum, tone_amplitudes  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
SAMPLES = range(1, 11)
CODES = np.arange(32)
VCM = 0.7

# Windows and frequencies of the tone and two-tone posts
TONE_START, TONE_LENGTH = 0.55e-6, 4e-6
TWOTONE_START, TWOTONE_LENGTH = 0.55e-6, 10e-6
RF1, RF2, LO = 2.0e9, 2.0004e9, 1.9995e9
IF1, IF2 = RF1 - LO, RF2 - LO

# Model two-tone levels, dBm a tone
MODEL_DBM = [-30, -25, -20, -15, -10]

plt.rcParams.update({"figure.figsize": (6.4, 4.0), "figure.dpi": 100, "font.size": 10,
                     "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})


class InputError(RuntimeError):
    """A sign-off record that the datasheet needs and cannot read."""


def need(path, made_by):
    if not path.is_file():
        raise InputError(f"{path}: missing ({made_by})")
    return path


def read_json(path, made_by, keys):
    try:
        record = json.loads(need(path, made_by).read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from error
    missing = [key for key in keys if key not in record]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return record


# Figures wait here until every plot is drawn, so a failed run leaves the old PNGs alone
DRAWN = []


def save(figure, path):
    figure.tight_layout()
    DRAWN.append((figure, path))
    print(f"drew {path.name}", flush=True)


def twotone_levels(path):
    """Input power a tone, fundamental and the IM3 product of the worse intercept, both in dBV."""
    time, ifd, emf = read_record(path, ["time", "ifd", "emf"])
    emf1, emf2 = tone_amplitudes(time, emf, TWOTONE_START, TWOTONE_LENGTH, [RF1, RF2], points=1 << 22)
    input1, input2 = available_power_dbm(emf1), available_power_dbm(emf2)
    out1, out2, low, high = (db(amplitude) for amplitude in tone_amplitudes(
        time, ifd, TWOTONE_START, TWOTONE_LENGTH, [IF1, IF2, 2 * IF1 - IF2, 2 * IF2 - IF1]))
    gain = (out1 - input1 + out2 - input2) / 2

    # Keep the product whose intercept is lower, as the IIP3 row does
    intercept_low = (2 * input1 + input2 - (low - gain)) / 2
    intercept_high = (input1 + 2 * input2 - (high - gain)) / 2
    im3 = low if intercept_low <= intercept_high else high
    return (input1 + input2) / 2, (out1 + out2) / 2, im3


def intercept(power, fundamental, im3):
    """Input power where the 1:1 line through fundamental meets the 3:1 line through im3."""
    return power + (fundamental - im3) / 2


def if_spectrum(root, out):
    path = need(root / "spec/tone/tt/tone.dat", "bench tone at tt")
    print(f"reading {path}", flush=True)
    time, ifd = read_record(path, ["time", "ifd"])
    frequency, amplitude = spectrum(time, ifd, TONE_START, TONE_LENGTH)
    band = frequency <= 5e6
    level = 20 * np.log10(np.maximum(amplitude[band], 1e-9))

    figure, axes = plt.subplots()
    axes.vlines(frequency[band] / 1e6, -180, level, color="tab:blue", linewidth=1)
    axes.plot(frequency[band] / 1e6, level, "o", color="tab:blue", markersize=3)
    wanted = int(round(0.5e6 * TONE_LENGTH))
    axes.annotate(f"{level[wanted]:.1f} dBV", (0.5, level[wanted]), xytext=(0.8, level[wanted] - 5))
    axes.set_xlim(0, 5)
    axes.set_ylim(min(level.min(), -140) - 5, level.max() + 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("IF differential amplitude (dBV)")
    axes.set_title("IF spectrum, RF -30 dBm at 2.0000 GHz, LO 1.9995 GHz, tt")
    save(figure, out / "if_spectrum.png")


def twotone(root, out, work):
    path = need(root / "spec/twotone/tt/twotone.dat", "bench twotone at tt")
    print(f"reading {path}", flush=True)
    transistor = twotone_levels(path)
    record = read_json(root / "spec/model/tt/model.json", "bench model at tt", ["parameters"])
    parameters = record["parameters"]

    # Model two-tones at each level with the fitted parameters of tt
    workspace = Workspace(work / "twotone", model_only=True)
    levels = []
    for dbm in MODEL_DBM:
        tag = f"tt_{-dbm}dbm"
        model.twotone(workspace, tag, parameters, VCM, dbm=dbm)
        levels.append(twotone_levels(workspace.folder / f"{tag}_twotone.dat"))
    power, fundamental, im3 = (np.array(column) for column in zip(*levels))

    figure, axes = plt.subplots()
    axes.plot(power, fundamental, "-", color="tab:blue", label="model, fundamental")
    axes.plot(power, im3, "-", color="tab:red", label="model, IM3")

    # Extrapolate the lowest model level and the transistor point to their intercepts
    model_ip = intercept(power[0], fundamental[0], im3[0])
    transistor_ip = intercept(*transistor)
    top = []
    for (start, first, third), stop, style, name in (
            ((power[0], fundamental[0], im3[0]), model_ip, "--", "model"),
            (transistor, transistor_ip, ":", "transistors")):
        span = np.array([min(start, power[0]), stop])
        axes.plot(span, first + (span - start), style, color="gray", linewidth=1,
                  label=f"{name}, 1:1 and 3:1 to IIP3 {stop:+.2f} dBm")
        axes.plot(span, third + 3 * (span - start), style, color="gray", linewidth=1)
        top.append(first + (stop - start))
        axes.plot([stop], [top[-1]], "o", markerfacecolor="none", color="black")
    axes.plot(transistor[0], transistor[1], "s", color="tab:blue", label="transistors, fundamental")
    axes.plot(transistor[0], transistor[2], "s", color="tab:red", label="transistors, IM3")
    axes.set_ylim(top=max(top) + 5)
    axes.set_xlabel("input power a tone (dBm, available from 100 ohm)")
    axes.set_ylabel("IF differential amplitude (dBV)")
    axes.set_title("Two-tone at 2.0000 and 2.0004 GHz, LO 1.9995 GHz, tt")
    axes.legend(loc="lower right")
    save(figure, out / "twotone.png")
    print(f"transistor IIP3 {transistor_ip:+.2f} dBm, model IIP3 {model_ip:+.2f} dBm "
          f"(extrapolated from {power[0]:.1f} dBm)", flush=True)


def gain_corners(root, out):
    path = need(root / "spec/values.csv", "any bench of the sign-off run")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "cg"]
    extracted = {row["where"]: float(row["value"]) for row in rows}
    missing = [corner for corner in CORNERS if corner not in extracted]
    if missing:
        raise InputError(f"{path}: no cg row at {', '.join(missing)}")

    transistor, fitted = [], []
    for corner in CORNERS:
        path = root / f"spec/model/{corner}/model.json"
        record = read_json(path, f"bench model at {corner}", ["sweep_dbm", "gains_db", "cg_transistor_db"])
        if not record["gains_db"] or record["sweep_dbm"][:1] != [-30]:
            raise InputError(f"{path}: the gain sweep does not start at -30 dBm")
        transistor.append(record["cg_transistor_db"])
        fitted.append(record["gains_db"][0])

    figure, axes = plt.subplots()
    place = np.arange(len(CORNERS))
    width = 0.27
    axes.bar(place - width, [extracted[corner] for corner in CORNERS], width,
             label="transistors, extracted core (bench gain)")
    axes.bar(place, transistor, width, label="transistors (bench model)")
    axes.bar(place + width, fitted, width, label="model at -30 dBm (bench model)")
    axes.axhline(6, color="black", linestyle="--", linewidth=1, label="specification, 6 dB")
    axes.set_xticks(place, CORNERS)
    axes.set_ylim(0, max(max(extracted.values()), max(transistor), max(fitted)) + 4)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain, RF 2.05 GHz, LO 2.0 GHz")
    axes.legend(loc="upper right", ncol=2)
    save(figure, out / "gain_corners.png")


def trim_im2(root, out):
    figure, axes = plt.subplots()
    colours = plt.get_cmap("tab10")
    for sample in SAMPLES:
        path = root / f"spec/trim/tt_sample_{sample}/trim.json"
        record = read_json(path, f"bench trim at tt, sample {sample}", ["alpha", "beta", "iip2", "chosen"])
        alpha, beta = complex(*record["alpha"]), complex(*record["beta"])
        runs = {int(code): value for code, value in record["iip2"].items()}
        chosen = int(record["chosen"])
        if chosen not in runs:
            raise InputError(f"{path}: chosen code {chosen} has no model run")

        # IM2 over the wanted tone of each run, from its IIP2 at equal tones
        codes = np.array(sorted(runs))
        measured = np.array([model.TWOTONE_DBM - runs[code] for code in codes])

        # The record keeps the affine fit in volts and no tone level, so the line is shifted onto
        # the sample's runs by their mean difference.
        affine = 20 * np.log10(np.maximum(np.abs(alpha + beta * CODES), 1e-12))
        shift = np.mean(measured - affine[codes])
        colour = colours((sample - 1) % 10)
        axes.plot(CODES, affine + shift, "-", color=colour, linewidth=1)
        axes.plot(codes, measured, "o", color=colour, markersize=3)
        axes.plot([chosen], [model.TWOTONE_DBM - runs[chosen]], "o", color=colour, markersize=9,
                  markerfacecolor="none")

    # Legend by kind, one colour a sample
    axes.plot([], [], "-", color="gray", linewidth=1, label="affine fit")
    axes.plot([], [], "o", color="gray", markersize=3, label="model run")
    axes.plot([], [], "o", color="gray", markersize=9, markerfacecolor="none", label="chosen code")
    axes.axhline(model.TWOTONE_DBM - 55, color="black", linestyle="--", linewidth=1)
    axes.annotate("IIP2 55 dBm", (0.5, model.TWOTONE_DBM - 55), xytext=(0, 4), textcoords="offset points")
    axes.axvline(model.BALANCED_CODE, color="gray", linestyle=":", linewidth=1)
    axes.set_xlim(-0.5, 31.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel(f"IM2 at f2 - f1 (dBc, {model.TWOTONE_DBM} dBm a tone)")
    axes.set_title("Model IM2 against trim code, 10 mismatch samples at tt")
    axes.legend(loc="lower right")
    save(figure, out / "trim_im2.png")


def inputs(root):
    """Every record that the plots read, with the run that writes it."""
    paths = [(root / "spec/tone/tt/tone.dat", "bench tone at tt"),
             (root / "spec/twotone/tt/twotone.dat", "bench twotone at tt"),
             (root / "spec/values.csv", "the sign-off run's table")]
    paths += [(root / f"spec/model/{corner}/model.json", f"bench model at {corner}") for corner in CORNERS]
    paths += [(root / f"spec/trim/tt_sample_{sample}/trim.json", f"bench trim at tt, sample {sample}")
              for sample in SAMPLES]
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=pathlib.Path, default=ROOT / "build/signoff/falmix",
                        help="folder of the sign-off run (default build/signoff/falmix)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc", help="folder of the PNGs")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build/datasheet",
                        help="folder of the model runs")
    arguments = parser.parse_args()
    root = arguments.root.resolve()
    if not root.is_dir():
        sys.exit(f"plots: {root}: no sign-off run; run `signoff run signoff/falmix.toml` first")
    print(f"reading the sign-off run in {root}", flush=True)

    # Check every input before writing any plot
    missing = [f"{path} ({made_by})" for path, made_by in inputs(root) if not path.is_file()]
    if missing:
        sys.exit("plots: missing records of `signoff run signoff/falmix.toml`:\n  " + "\n  ".join(missing))

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        if_spectrum(root, arguments.out)
        gain_corners(root, arguments.out)
        trim_im2(root, arguments.out)
        twotone(root, arguments.out, arguments.work)
    except (InputError, RunError, ValueError) as error:
        sys.exit(f"plots: {error}")

    # Write the PNGs
    for figure, path in DRAWN:
        figure.savefig(path)
        plt.close(figure)
        print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    main()
