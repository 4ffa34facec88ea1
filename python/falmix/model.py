"""Fit the falmix model at one corner and run it."""

import math
import os

import numpy as np

from . import modelfit
from .blockruns import MODEL_DECKS, RunError, echoed
from .intercept import available_power_dbm, iip2_dbm, iip3_dbm, open_peak_for_dbm
from .netlists import hold_pdhc
from .records import read_record
from .tones import tone_amplitudes, tone_phasors

BALANCED_CODE = 15
FIT_LEVELS_DBM = (-30, -20, -14)

# Two levels suffice on a mismatch sample, whose search needs a1 and a2 more than a3 and a5
SAMPLE_LEVELS_DBM = (-26, -16)
LO_EMF = open_peak_for_dbm(0.0)

# Model two-tone: the specification's frequencies, a 10 us window after 0.55 us
SPECIFIED = dict(rf=(2.0e9, 2.0004e9), lo=1.9995e9, start=0.55e-6, length=10e-6)

# Short plan for the transistor comparison: IM2 still at 400 kHz, a 2.5 us window after 0.3 us
SHORT = dict(rf=(2.05e9, 2.0504e9), lo=2.0e9, start=0.3e-6, length=2.5e-6)
TWOTONE_DBM = -20

# Gain runs: 2.05 GHz against 2.0 GHz, a 200 ns window after 0.3 us
GAIN_START, GAIN_LENGTH = 0.3e-6, 0.2e-6
SWEEP_DBM = list(range(-30, 5, 2))


def corner_values():
    return dict(vdd=float(os.environ["SIGNOFF_VDD"]), vcm=float(os.environ.get("SIGNOFF_VCM", 0.7)))


def termination(pin_amplitude, emf):
    """Resistance that, behind 100 ohm, takes the same share of the EMF as the pins do."""
    share = pin_amplitude / emf
    if not 0 < share < 1:
        raise RunError(f"pin amplitude {pin_amplitude:.4g} V against EMF {emf:.4g} V")
    return 100 * share / (1 - share)


def fit_corner(workspace, code=BALANCED_CODE, levels=FIT_LEVELS_DBM, held=True):
    """Block runs at this corner and sample, and the model parameters they give."""
    base = dict(corner_values(), code=code)

    # Operating point with the loop closed
    text = workspace.run("op.sp", "op", base)
    base["vctrl"] = echoed(text, "op_vctrl")
    base["if_cm"] = echoed(text, "op_if_cm")

    # Switching pairs, loop, pin capacitance, load shares
    text = workspace.run("quad.sp", "quad", base, outputs=["quad.dat"])
    pairs = modelfit.switch_pairs(workspace.folder / "quad_quad.dat", echoed(text, "load_current"))
    text = workspace.run("loop.sp", "loop", base, outputs=["loop.dat"])
    t0, fp = modelfit.loop(workspace.folder / "loop_loop.dat")
    c_l = echoed(text, "pin_cap")
    text = workspace.run("shares.sp", "shares", base)
    shares = modelfit.shares(text)

    # IF pin currents with the LO running
    workspace.run("ifsweep.sp", "ifsweep", base, outputs=["ifsweep.dat"])
    load, r_d, (v_low, v_high) = modelfit.load(workspace.folder / "ifsweep_ifsweep.dat")

    # RF tones through rfin, gm and the PDHC, with the PDHC coupled and then held
    def tones(tag, netlist=None):
        runs = []
        for level in levels:
            name = f"{tag}{-level}"
            workspace.run("rftones.sp", name, dict(base, rf1_dbm=level, rf2_dbm=level),
                          netlist=netlist, outputs=["rftones.dat"])
            runs.append(modelfit.read_tones(workspace.folder / f"{name}_rftones.dat"))
        return runs

    coupled = tones("tones")
    gm, lo_gate = modelfit.transconductance(coupled, pairs.vsw)

    # Pair offsets: mean from the DC sweeps, difference from the IM2 leakage with the LO running
    leak = modelfit.leakage(coupled)
    vos_p, vos_n = modelfit.pair_offsets((pairs.vos_p + pairs.vos_n) / 2, leak, lo_gate, pairs.vsw)
    parameters = dict(
        r_rf=termination(np.mean([run["rf_pin"] for run in coupled]),
                         np.mean([open_peak_for_dbm(level) for level in levels])),
        r_lo=termination(np.mean([run["lo_pin"] for run in coupled]), LO_EMF),
        lo_gain=lo_gate / np.mean([run["lo_pin"] for run in coupled]),
        vsw=pairs.vsw, vos_p=vos_p, vos_n=vos_n,
        r_d=r_d, c_l=c_l, t0=t0, fp=fp, share=shares[code], v_low=v_low, v_high=v_high,
        **gm, **load)

    held_gm = None
    if held:
        netlist = workspace.folder / "cells_pdhc_held.spice"
        netlist.write_text(hold_pdhc(workspace.netlist.read_text()))
        held_gm, _ = modelfit.transconductance(tones("held", netlist), pairs.vsw)
    return parameters, held_gm, shares, base


def equal_gain(parameters, held_gm):
    """The held fit's distortion at the coupled fit's a1: the PDHC compared at equal gain."""
    scale = parameters["a1"] / held_gm["a1"]
    return dict(parameters, a3=held_gm["a3"] * scale, a5=held_gm["a5"] * scale)


def model_card(parameters):
    fields = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f".model falmix_fit falmix_model {fields}"


def run_model(workspace, deck, tag, parameters, outputs, values):
    workspace.run(deck, tag, values, outputs=outputs, decks=MODEL_DECKS, card=model_card(parameters))


def twotone(workspace, tag, parameters, vcm, dbm=TWOTONE_DBM, plan=SPECIFIED):
    """Model IIP3, IIP2 and the IM2 phasor of one two-tone run with tones of dbm each."""
    (rf1, rf2), lo = plan["rf"], plan["lo"]
    run_model(workspace, "twotone.sp", tag, parameters, ["twotone.dat"],
              dict(vcm=vcm, rf1_dbm=dbm, rf2_dbm=dbm, rf1_hz=rf1, rf2_hz=rf2, lo_hz=lo,
                   save_from=plan["start"] - 0.05e-6, stop=plan["start"] + plan["length"] + 0.05e-6))
    return twotone_figures(workspace.folder / f"{tag}_twotone.dat", plan)


def twotone_figures(path, plan):
    """IIP3, IIP2 and the IM2 phasor from a record of the IF difference and the source EMF."""
    (rf1, rf2), lo, start, length = plan["rf"], plan["lo"], plan["start"], plan["length"]
    time, ifd, emf = read_record(path, ["time", "ifd", "emf"])
    emf1, emf2 = tone_amplitudes(time, emf, start, length, [rf1, rf2], points=1 << 22)
    input1, input2 = available_power_dbm(emf1), available_power_dbm(emf2)
    if1, if2 = rf1 - lo, rf2 - lo
    phasors = tone_phasors(time, ifd, start, length,
                           [if1, if2, 2 * if1 - if2, 2 * if2 - if1, if2 - if1], points=1 << 20)
    out1, out2, low, high, im2 = np.abs(phasors)
    return dict(iip3=iip3_dbm(input1, input2, out1, out2, low, high),
                iip2=iip2_dbm(input1, input2, out1, out2, im2), im2_phasor=phasors[4])


def gain_sweep(workspace, parameters, vcm):
    """Model gain at every level of the one-tone sweep."""
    run_model(workspace, "sweep.sp", "sweep", parameters, [f"sweep_{level}.dat" for level in SWEEP_DBM],
              dict(vcm=vcm))
    gains = []
    for level in SWEEP_DBM:
        gains.append(gain_db(workspace.folder / f"sweep_sweep_{level}.dat"))
    return gains


def gain_db(path):
    """IF amplitude at 50 MHz over RF amplitude at 2.05 GHz, both differential at the pins."""
    time, ifd, rfd = read_record(path, ["time", "ifd", "rfd"])
    if_amp, = tone_amplitudes(time, ifd, GAIN_START, GAIN_LENGTH, [50e6], points=1 << 16)
    rf_amp, = tone_amplitudes(time, rfd, GAIN_START, GAIN_LENGTH, [2.05e9], points=1 << 16)
    return 20 * math.log10(if_amp / rf_amp)
