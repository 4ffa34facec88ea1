"""Fit the falmix model at one corner and run it."""

import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import modelfit
from .blockruns import MODEL_DECKS, RunError, Workspace, echoed
from .intercept import available_power_dbm, iip2_dbm, iip3_dbm, open_peak_for_dbm
from .netlists import hold_pdhc
from .records import read_record
from .tones import tone_amplitudes, tone_phasors

BALANCED_CODE = 15
FIT_LEVELS_DBM = (-30, -20, -14)

# Pins held this far either side of their common mode for the swing term (V)
SWING_OFFSETS = (0.08, 0.16)

# Largest drift of VCTRL or the IF common mode between the two halves of the running window
RUNNING_DRIFT = 1e-3

# Two levels suffice on a mismatch sample, whose search needs a1 and a2 more than a3 and a5
SAMPLE_LEVELS_DBM = (-26, -16)
LO_EMF = open_peak_for_dbm(0.0)

# Model two-tone: the specification's frequencies, a 10 us window after 0.55 us
SPECIFIED = dict(rf=(2.0e9, 2.0004e9), lo=1.9995e9, start=0.55e-6, length=10e-6)

# Short plan for the transistor comparison: IM2 still at 400 kHz, a 2.5 us window after 0.3 us
SHORT = dict(rf=(2.05e9, 2.0504e9), lo=2.0e9, start=0.3e-6, length=2.5e-6)
TWOTONE_DBM = -20

# Codes of the loaded transistor runs that fit the trim's leakage, and the offset probe (V)
TRIM_FIT_CODES = (15, 23)
OFFSET_PROBE = 2e-3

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


def running_point(text):
    """VCTRL and the IF common mode from the running deck's log, refused if still settling."""
    values = {}
    for name in ("vctrl", "if_cm"):
        values[name] = echoed(text, f"running_{name}")
        drift = echoed(text, f"running_{name}_drift")
        if not abs(drift) <= RUNNING_DRIFT:
            raise RunError(f"{name} drifts {1e3 * drift:.3g} mV over the running window")
    return values["vctrl"], values["if_cm"]


def fit_corner(workspace, code=BALANCED_CODE, levels=FIT_LEVELS_DBM, held=True):
    """Block runs at this corner and sample, and the model parameters they give."""
    base = dict(corner_values(), code=code)

    # Operating point with the LO running and the loop closed
    text = workspace.run("running.sp", "running", base)
    base["vctrl"], base["if_cm"] = running_point(text)
    print(f"running point: VCTRL {base['vctrl']:.4f} V, IF common mode {base['if_cm']:.4f} V", flush=True)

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
    def tone_run(name, level, offset=0.0, netlist=None):
        workspace.run("rftones.sp", name, dict(base, rf1_dbm=level, rf2_dbm=level, if_offset=offset),
                      netlist=netlist, outputs=["rftones.dat"])
        return modelfit.read_tones(workspace.folder / f"{name}_rftones.dat")

    def tones(tag, netlist=None):
        return [tone_run(f"{tag}{-level}", level, netlist=netlist) for level in levels]

    coupled = tones("tones")
    gm, lo_gate = modelfit.transconductance(coupled, pairs.vsw)

    # Conversion against the pin swing, at the lowest level with the pins held apart
    lowest = int(np.argmin(levels))
    swung = [(offset, tone_run(f"swing{round(1e3 * offset)}", levels[lowest], offset))
             for offset in SWING_OFFSETS]
    h2, swing_residual = modelfit.swing(coupled[lowest], swung)
    print(f"swing term h2 {h2:.4g} /V^2, residual {100 * swing_residual:.2g}%", flush=True)

    # Pair offsets: mean from the DC sweeps, difference from the IM2 leakage with the LO running
    leak = modelfit.leakage(coupled)
    vos_p, vos_n = modelfit.pair_offsets((pairs.vos_p + pairs.vos_n) / 2, leak, lo_gate, pairs.vsw)
    parameters = dict(
        r_rf=termination(np.mean([run["rf_pin"] for run in coupled]),
                         np.mean([open_peak_for_dbm(level) for level in levels])),
        r_lo=termination(np.mean([run["lo_pin"] for run in coupled]), LO_EMF),
        lo_gain=lo_gate / np.mean([run["lo_pin"] for run in coupled]),
        vsw=pairs.vsw, vos_p=vos_p, vos_n=vos_n,
        r_d=r_d, c_l=c_l, t0=t0, fp=fp, share=shares[code], share_ref=shares[code], v_low=v_low,
        v_high=v_high, h2=h2,
        **gm, **load)

    held_gm = None
    if held:
        netlist = workspace.folder / "cells_pdhc_held.spice"
        netlist.write_text(hold_pdhc(workspace.netlist.read_text()))
        held_gm, _ = modelfit.transconductance(tones("held", netlist), pairs.vsw)
    return parameters, held_gm, shares, base


def loaded_twotone(workspace, base, code, plan=SHORT, dbm=TWOTONE_DBM):
    """Transistor two-tone at one code with the pins loaded and the loop closed, in its own folder."""
    (rf1, rf2), lo = plan["rf"], plan["lo"]
    own = Workspace(folder=workspace.folder / f"transistor{code}", header=workspace.header,
                    netlist=workspace.netlist)
    values = dict(base, code=code, rf1_dbm=dbm, rf2_dbm=dbm, rf1_hz=rf1, rf2_hz=rf2, lo_hz=lo,
                  save_from=plan["start"] - 0.05e-6, stop=plan["start"] + plan["length"] + 0.05e-6)
    own.run("iip2.sp", "transistor", values, outputs=["iip2.dat"])

    # Drop the record once read, it runs to tens of MB
    record = own.folder / "transistor_iip2.dat"
    figures = twotone_figures(record, plan)
    record.unlink()
    return figures


def loaded_twotones(workspace, base, codes, plan=SHORT):
    """Loaded transistor two-tones at several codes, run side by side."""
    codes = sorted(set(codes))
    if not codes:
        return {}
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        results = pool.map(lambda code: loaded_twotone(workspace, base, code, plan), codes)
        return dict(zip(codes, results))


def at_code(parameters, shares, code):
    """Model parameters at one trim code."""
    return dict(parameters, share=shares[code])


def solve_leakage(transistor, zero, probe, step, code_shares):
    """Pair-offset difference at the balanced code and its change per unit share.

    transistor, zero and probe map the two fit codes to IM2 phasors: the transistors', the model's
    with equal pair offsets and the model's with the offsets probe apart at every code (step).
    code_shares maps the codes to share - share_ref. Both unknowns are real, so the four real
    equations are solved by least squares. Returns the difference, the change per share and the
    relative residual.
    """
    codes = sorted(transistor)
    if len(codes) != 2 or sorted(zero) != codes or sorted(probe) != codes:
        raise RunError(f"leakage fit needs the same two codes in every set, got {codes}")
    rows, target = [], []
    for code in codes:
        slope = (probe[code] - zero[code]) / step
        if slope == 0:
            raise RunError(f"code {code}: the model's IM2 does not move with the pair offsets")
        rows.append([slope, slope * code_shares[code]])
        target.append(transistor[code] - zero[code])
    matrix = np.array(rows, dtype=complex)
    stacked = np.vstack([matrix.real, matrix.imag])
    wanted = np.concatenate([np.real(target), np.imag(target)])
    (difference, per_share), *_ = np.linalg.lstsq(stacked, wanted, rcond=None)
    misfit = stacked @ np.array([difference, per_share]) - wanted
    residual = float(np.linalg.norm(misfit) / np.linalg.norm(wanted))
    return float(difference), float(per_share), residual


def fit_trim(workspace, parameters, shares, base, vcm, codes=TRIM_FIT_CODES, plan=SHORT, transistor=None):
    """Fit the pair offsets and their change with the code to loaded transistor two-tones.

    transistor may hold figures of runs already made on the plan at the fit codes. Returns the
    refitted parameters and the transistor figures by code.
    """
    if transistor is None:
        transistor = loaded_twotones(workspace, base, codes, plan)
    mean = (parameters["vos_p"] + parameters["vos_n"]) / 2
    balanced = dict(parameters, vos_p=mean, vos_n=mean, offset_per_share=0.0)

    # Model IM2 with equal offsets and with the probe difference, at each fit code
    def model_im2(tag, difference, code):
        values = dict(balanced, vos_p=mean + difference / 2, vos_n=mean - difference / 2)
        return twotone(workspace, f"{tag}{code}", at_code(values, shares, code), vcm, plan=plan)["im2_phasor"]

    zero = {code: model_im2("leakzero", 0.0, code) for code in codes}
    probe = {code: model_im2("leakprobe", OFFSET_PROBE, code) for code in codes}
    code_shares = {code: shares[code] - parameters["share_ref"] for code in codes}
    difference, per_share, residual = solve_leakage(
        {code: transistor[code]["im2_phasor"] for code in codes}, zero, probe, OFFSET_PROBE, code_shares)
    print(f"trim leakage fit: offset difference {1e3 * difference:.4g} mV, {1e3 * per_share:.4g} mV per "
          f"unit share, residual {100 * residual:.2g}%", flush=True)
    fitted = dict(balanced, vos_p=mean + difference / 2, vos_n=mean - difference / 2,
                  offset_per_share=per_share)
    return fitted, transistor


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
