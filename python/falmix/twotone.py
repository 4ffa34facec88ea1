"""Transistor two-tone deck and its record."""

import pathlib
import re

from .intercept import available_power_dbm, iip2_dbm, iip3_dbm
from .records import read_record
from .tones import tone_amplitudes

START, LENGTH = 0.55e-6, 10e-6
RF1, RF2, LO = 2.0e9, 2.0004e9, 1.9995e9
IF1, IF2 = RF1 - LO, RF2 - LO

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


def deck_body(text, folder):
    """The lines of a bench deck after its title, without its own models, cells and supply defaults.

    Cells come from the corner's netlist, so the includes that climb out of the bench folder are
    dropped and the others are made absolute. The corner's header sets vdd.
    """
    lines = text.splitlines()[1:]
    body, dropped, defaults = [], 0, 0
    for line in lines:
        stripped = line.strip()
        match = INCLUDE.match(stripped)
        if stripped.lower().startswith(".lib"):
            dropped += 1
            continue
        if match and match[1].startswith("../"):
            dropped += 1
            continue
        if match:
            line = f".include {pathlib.Path(folder) / match[1]}"
        if stripped.lower().startswith(".param") and re.search(r"\bvdd\s*=", stripped, re.I):
            defaults += 1
            continue
        body.append(line)
    if not dropped or defaults != 1 or not any(line.strip().lower() == ".end" for line in body):
        raise ValueError(f"deck has {dropped} model or cell lines and {defaults} default lines, or no .end")
    return body


def transistor_figures(path):
    """IIP3, IIP2 and the two tones' available powers from a transistor two-tone record."""
    time, ifd, emf = read_record(path, ["time", "ifd", "emf"])

    # Available power of each tone from the source EMF
    emf1, emf2 = tone_amplitudes(time, emf, START, LENGTH, [RF1, RF2], points=1 << 22)
    input1, input2 = available_power_dbm(emf1), available_power_dbm(emf2)

    # Fundamentals and products at the IF
    out1, out2, low, high, im2 = tone_amplitudes(
        time, ifd, START, LENGTH, [IF1, IF2, 2 * IF1 - IF2, 2 * IF2 - IF1, IF2 - IF1])
    return (iip3_dbm(input1, input2, out1, out2, low, high),
            iip2_dbm(input1, input2, out1, out2, im2), input1, input2)
