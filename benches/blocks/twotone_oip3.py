#!/usr/bin/env python3
"""Two-tone output IP3 of whole-mixer runs."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from falmix.intercept import available_power_dbm, db, iip3_dbm  # noqa: E402
from falmix.records import read_record  # noqa: E402
from falmix.tones import tone_amplitudes  # noqa: E402

START, LENGTH = 0.55e-6, 10e-6
RF1, RF2, LO = 2.0e9, 2.0004e9, 1.9995e9
IF1, IF2 = RF1 - LO, RF2 - LO

if len(sys.argv) < 2:
    sys.exit("usage: twotone_oip3.py RUN_FOLDER ...")

# Output IP3 of each run, in dB of volts of the differential IF amplitude
for folder in sys.argv[1:]:
    records = sorted(pathlib.Path(folder).glob("spec/twotone/*/twotone.dat"))
    if len(records) != 1:
        sys.exit(f"{folder}: expected one twotone.dat, found {len(records)}")
    print(f"reading {records[0]}")
    time, ifd, emf = read_record(records[0], ["time", "ifd", "emf"])

    # Tone powers, gain and intercepts
    emf1, emf2 = tone_amplitudes(time, emf, START, LENGTH, [RF1, RF2], points=1 << 22)
    input1, input2 = available_power_dbm(emf1), available_power_dbm(emf2)
    out1, out2, low, high = tone_amplitudes(
        time, ifd, START, LENGTH, [IF1, IF2, 2 * IF1 - IF2, 2 * IF2 - IF1])
    gain = (db(out1) - input1 + db(out2) - input2) / 2
    iip3 = iip3_dbm(input1, input2, out1, out2, low, high)
    name = pathlib.Path(folder).name
    print(f"{name}: if_gain_dbv_per_dbm = {gain:.2f}")
    print(f"{name}: if_tone_dbv = {(db(out1) + db(out2)) / 2:.2f}")
    print(f"{name}: im3_dbc = {max(db(low), db(high)) - (db(out1) + db(out2)) / 2:.2f}")
    print(f"{name}: iip3_dbm = {iip3:.2f}")
    print(f"{name}: oip3_dbv = {iip3 + gain:.2f}")
