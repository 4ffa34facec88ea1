#!/usr/bin/env python3
"""Conversion gain at 50 MHz IF."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from falmix.records import read_run_record  # noqa: E402
from falmix.tones import clean_ratio_db, tone_amplitudes  # noqa: E402

START, LENGTH = 0.3e-6, 0.2e-6
IF_HZ, RF_HZ = 50e6, 2.05e9

time, ifd, rfd = read_run_record("gain.dat", ["time", "ifd", "rfd"])

# Tone over the rest of 5 to 500 MHz
print(f"if_clean_db = {clean_ratio_db(time, ifd, START, LENGTH, IF_HZ, 5e6, 500e6, points=1 << 16):.2f}")

# IF amplitude over RF amplitude at the pins
if_amp, = tone_amplitudes(time, ifd, START, LENGTH, [IF_HZ], points=1 << 16)
rf_amp, = tone_amplitudes(time, rfd, START, LENGTH, [RF_HZ], points=1 << 16)
print(f"cg_db = {20 * math.log10(if_amp / rf_amp):.2f}")
