"""Model two-tone at every trim code."""

import math

import numpy as np

from . import model
from .blockruns import MODEL_DECKS, RunError
from .intercept import available_power_dbm, iip2_dbm, iip3_dbm
from .records import RecordError, read_record
from .tones import tone_phasors

CODES = range(32)

# Output grid of the sweep run, in points over the window
POINTS = 1 << 16

# Grid steps kept before and after the window, about 50 ns
MARGIN = 328


def cards_and_copies(parameters, shares):
    """Model card, instance and load of every code, and the nodes that the sweep saves."""
    lines, saved = [], ["v(RFSP)", "v(RFSN)"]
    for code in CODES:
        card = model.model_card(dict(parameters, share=shares[code]))
        if not card.startswith(".model falmix_fit "):
            raise RunError(f"unexpected model card: {card[:40]}")
        lines.append(card.replace(".model falmix_fit ", f".model falmix_code{code} ", 1))
        lines.append(f"N{code} RFP{code} RFN{code} LOP{code} LON{code} IFP{code} IFN{code} VCM falmix_code{code}")
        lines.append(f"Xload{code} RFSP RFSN LOSP LOSN RFP{code} RFN{code} LOP{code} LON{code} IFP{code} IFN{code} codeload")
        saved += [f"v(IFP{code})", f"v(IFN{code})"]
    lines.append(".save " + " ".join(saved))
    return "\n".join(lines) + "\n"


def run_codes(workspace, parameters, shares, vcm, dbm=model.TWOTONE_DBM, plan=model.SPECIFIED):
    """IIP3, IIP2 and the IM2 phasor at every code, from one run with an instance a code."""
    missing = [code for code in CODES if code not in shares]
    if missing:
        raise RunError(f"no share for codes {missing}")
    (workspace.folder / "codes.spice").write_text(cards_and_copies(parameters, shares))
    (rf1, rf2), lo = plan["rf"], plan["lo"]
    step = plan["length"] / POINTS

    # Start the saved span a whole number of steps before the window, because ngspice lays the
    # interp grid from the start of the saved span
    values = dict(vcm=vcm, rf1_dbm=dbm, rf2_dbm=dbm, rf1_hz=rf1, rf2_hz=rf2, lo_hz=lo, grid=step,
                  save_from=plan["start"] - MARGIN * step, stop=plan["start"] + plan["length"] + MARGIN * step)
    outputs = [f"code{code}.dat" for code in CODES]
    workspace.run("codes.sp", "codes", values, outputs=outputs, decks=MODEL_DECKS)

    # Read each record and drop it, since all 32 take about 60 MB
    runs = []
    for code in CODES:
        path = workspace.folder / f"codes_code{code}.dat"
        runs.append(grid_figures(path, plan))
        path.unlink()
    return runs


def grid_figures(path, plan, points=POINTS):
    """IIP3, IIP2 and the IM2 phasor from a record of the IF difference and the EMF on the output grid.

    The RF tones sit near a third of the grid's sample rate, where linear resampling would lose
    a quarter of their amplitude, so the window must hold exactly the grid's own samples.
    """
    (rf1, rf2), lo, start, length = plan["rf"], plan["lo"], plan["start"], plan["length"]
    time, ifd, emf = read_record(path, ["time", "ifd", "emf"])

    # Check that the window holds the grid's samples
    step = length / points
    inside = (time >= start - step / 2) & (time < start + length - step / 2)
    grid = start + np.arange(points) * step
    if np.count_nonzero(inside) != points or np.max(np.abs(time[inside] - grid)) > 1e-3 * step:
        raise RecordError(f"{path}: the window does not hold the {points} samples of a {step:.6g} s grid")

    emf1, emf2 = np.abs(tone_phasors(time, emf, start, length, [rf1, rf2], points=points))
    input1, input2 = available_power_dbm(emf1), available_power_dbm(emf2)
    if1, if2 = rf1 - lo, rf2 - lo
    phasors = tone_phasors(time, ifd, start, length, [if1, if2, 2 * if1 - if2, 2 * if2 - if1, if2 - if1],
                           points=points)
    out1, out2, low, high, im2 = np.abs(phasors)
    if not all(math.isfinite(value) and value > 0 for value in (out1, out2, low, high, im2)):
        raise RecordError(f"{path}: a tone or product has no level")
    return dict(iip3=iip3_dbm(input1, input2, out1, out2, low, high),
                iip2=iip2_dbm(input1, input2, out1, out2, im2), im2_phasor=complex(phasors[4]))


def trim_steps(shares):
    """LSB at code 15 and the range at codes 0 and 31, in percent of the IFP side's transconductance.

    A share is g_P / (g_P + g_N), and only g_P moves with the code, so g_P(code) / g_P(15) is the
    ratio of the two sides' ratios.
    """
    for code in (0, 15, 16, 31):
        share = shares.get(code) if hasattr(shares, "get") else None
        if share is None or not (isinstance(share, (int, float)) and 0 < share < 1):
            raise RecordError(f"share at code {code} is {share!r}, not a fraction")

    def relative_pct(code):
        ratio = shares[code] / (1 - shares[code])
        balanced = shares[15] / (1 - shares[15])
        return 100 * (ratio / balanced - 1)

    return dict(lsb_pct=relative_pct(16), range_low_pct=relative_pct(0), range_high_pct=relative_pct(31))
