#!/usr/bin/env python3
"""Synthetic records for the measurement tests."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
WINDOW = 10e-6
F1, F2 = 500e3, 900e3


def uneven_time(stop, step, seed):
    # Jitter the step by 30% so the code meets ngspice's uneven time axis
    generator = np.random.default_rng(seed)
    steps = step * (1 + 0.3 * (generator.random(int(stop / step * 1.2)) - 0.5))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + 2 * step]


def write(name, header, columns, comment, folder=HERE):
    path = folder / name
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, table, fmt="%.12e")
    print(f"wrote {path.name}: {comment}")
    return path


def polynomial(x, a1, a2, a3):
    return a1 * x + a2 * x ** 2 + a3 * x ** 3


def main():
    # Clean tone with a spur 46 dB below it at 1.5 MHz
    time = uneven_time(4e-6 + 1e-6, 1e-9, 1)
    tone = 0.1 * np.cos(2 * np.pi * F1 * time) + 0.1 * 10 ** (-46 / 20) * np.sin(2 * np.pi * 1.5e6 * time)
    write("tone_clean.dat", ["time", "ifd"], [time, tone + 0.02], "500 kHz tone, spur at 1.5 MHz 46 dB down")

    # Two tones through a1 x + a2 x^2 + a3 x^3; IIP3 and IIP2 are known in closed form
    a1, a2, a3 = 4.0, 0.4, -0.8
    time = uneven_time(WINDOW + 1e-6, 2e-9, 2)
    for name, (amplitude1, amplitude2) in {"twotone_equal.dat": (0.02, 0.02),
                                           "twotone_unequal.dat": (0.03, 0.015),
                                           "twotone_swapped.dat": (0.015, 0.03)}.items():
        x = amplitude1 * np.cos(2 * np.pi * F1 * time) + amplitude2 * np.cos(2 * np.pi * F2 * time)
        write(name, ["time", "ifd", "rfd"], [time, polynomial(x, a1, a2, a3), x],
              f"tones {amplitude1} and {amplitude2} V through a1={a1} a2={a2} a3={a3}")

    # Damaged records
    good = (HERE / "tone_clean.dat").read_text().splitlines()
    (HERE / "truncated.dat").write_text("\n".join(good[:2000]) + "\n" + good[2000][:17] + "\n")
    print("wrote truncated.dat: last row cut short")
    garbled = good[:1500] + ["1.2e-6 nan-ish"] + good[1501:3000]
    (HERE / "garbled.dat").write_text("\n".join(garbled) + "\n")
    print("wrote garbled.dat: one row is not numbers")
    (HERE / "short.dat").write_text("\n".join(good[:1000]) + "\n")
    print("wrote short.dat: ends before the window")


def write_raw(folder, name, vectors, comment, cut=0):
    # ASCII raw file as ngspice writes a noise plot, optionally cut short by some lines
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: noise split case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{vector}\tvoltage-density" for index, vector in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, vector in enumerate(names):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{vectors[vector][point]:.15e}")
    if cut:
        lines = lines[:-cut]
    (folder / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {comment}")


def noise_cases(folder):
    """Write the noise summaries into folder; the tests call this, so nothing is committed."""
    # Source, one gm device with a flicker part and one load device, at 500 kHz and 20 MHz
    vectors = {
        "frequency": [500e3, 20e6],
        "onoise_spectrum": [22 ** 0.5 * 1e-9, 7 ** 0.5 * 1e-9],
        "onoise_rgp": [1e-9, 1e-9],
        "onoise_rgn": [1e-9, 1e-9],
        "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos": [4e-9, 2e-9],
        "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos_flicker": [12 ** 0.5 * 1e-9, 0.0],
        "onoise_n.xcore.xload.xmpp.nsg13_lv_pmos": [2e-9, 1e-9],
    }
    write_raw(folder, "noise_split.raw", vectors, "noise summary with a known split")
    write_raw(folder, "noise_cut.raw", vectors, "the same cut short by two values", cut=2)
    stray = dict(vectors)
    stray["onoise_n.xstray.xm9.nsg13_lv_nmos"] = [0.0, 0.0]
    write_raw(folder, "noise_stray.raw", stray, "the same with a device in no group")

    # RF input in the bench: the source blocked below RF, its gm device with a thermal part
    low = {
        "frequency": [500e3, 20e6],
        "onoise_spectrum": [],
        "onoise_rsrcp": [1e-12, 2e-11],
        "onoise_rsrcn": [1e-12, 2e-11],
        "onoise_n.xrfin.xr1.nr1": [3e-10, 3e-10],
        "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos": [5e-9, 2.5e-9],
        "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos_idid": [2e-9, 2e-9],
        "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos_flicker": [21 ** 0.5 * 1e-9, 1.5e-9],
        "onoise_n.xcore.xload.xmpp.nsg13_lv_pmos": [4e-9, 1e-9],
    }
    wholes = ["onoise_rsrcp", "onoise_rsrcn", "onoise_n.xrfin.xr1.nr1",
              "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos", "onoise_n.xcore.xload.xmpp.nsg13_lv_pmos"]
    low["onoise_spectrum"] = [sum(low[name][point] ** 2 for name in wholes) ** 0.5 for point in (0, 1)]
    rf = {
        "frequency": [2e9],
        "onoise_spectrum": [],
        "onoise_rsrcp": [1e-10],
        "onoise_rsrcn": [1e-10],
        "onoise_n.xrfin.xr1.nr1": [2 ** 0.5 * 1e-10],
        "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos": [2e-10],
        "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos_idid": [2e-10],
        "onoise_n.xcore.xgm.xm1.nsg13_lv_nmos_flicker": [0.0],
        "onoise_n.xcore.xload.xmpp.nsg13_lv_pmos": [3e-10],
    }
    rf["onoise_spectrum"] = [sum(rf[name][0] ** 2 for name in wholes) ** 0.5]
    write_raw(folder, "noise_low.raw", low, "IF and white points with the source blocked")
    write_raw(folder, "noise_rf.raw", rf, "RF point of the same circuit")
    write_raw(folder, "noise_rf_cut.raw", rf, "the RF point cut short by one value", cut=1)
    bare = {name: values for name, values in rf.items() if not name.endswith("_idid")}
    write_raw(folder, "noise_rf_bare.raw", bare, "the RF point without the thermal part")


# Known answers of the fit cases
GM = {"a1": 20e-3, "a2": 0.05, "a3": -40e-3, "a5": 0.1}
GM_AMPLITUDES = (0.03, 0.08, 0.14, 0.2)
SWITCH = {"vos_p": 2e-3, "vos_n": -1e-3, "vsw": 60e-3}
SWITCH_CURRENTS = {"balanced": (1.0e-3, 1.0e-3), "up": (1.2e-3, 0.8e-3), "down": (0.8e-3, 1.2e-3)}
LOAD = (2e-6, 1e-3, 2e-4, -3e-3, 1e-4, 5e-3)
LOOP = {"t0": 30.0, "fp": 400e3, "second": 200e6}
COMPRESSION = {"a1": 4.0, "a3": -0.8}
TRIM = {"alpha": (-13.4 + 0.02j) * (0.6 + 0.8j) * 1e-5, "beta": (0.6 + 0.8j) * 1e-5}
TRIM_CODES = (0, 8, 16, 24, 31)


def damage(folder, name):
    # Write name_truncated and name_garbled next to a good record
    good = (folder / name).read_text().splitlines()
    stem = name.rsplit(".", 1)[0]
    last = good[-1]
    (folder / f"{stem}_truncated.dat").write_text("\n".join(good[:-1] + [last[:len(last) // 2]]) + "\n")
    middle = len(good) // 2
    garbled = good[:middle] + ["0.5 not-a-number"] + good[middle + 1:]
    (folder / f"{stem}_garbled.dat").write_text("\n".join(garbled) + "\n")
    print(f"wrote {stem}_truncated.dat and {stem}_garbled.dat")


def switch_sweep(folder, name, vos_p, vos_n, vsw, currents, seed):
    # DC sweep of the quad gate differential with a little measurement noise
    gate = np.linspace(-0.3, 0.3, 601)
    current_p, current_n = currents
    diff = current_p * np.tanh((gate - vos_p) / vsw) - current_n * np.tanh((gate - vos_n) / vsw)
    diff += 1e-4 * current_p * np.random.default_rng(seed).standard_normal(gate.size)
    total = np.full_like(gate, current_p + current_n)
    write(name, ["vg", "idiff", "isum"], [gate, diff, total],
          f"gate sweep, pairs at {vos_p * 1e3:g} and {vos_n * 1e3:g} mV, sides at {currents}", folder)


def fit_cases(folder):
    """Write the fit records into folder; the tests call this, so nothing is committed."""
    names = []

    # Two equal tones at arbitrary phases through one gm side
    time = uneven_time(WINDOW + 1e-6, 1e-9, 3)
    for index, amplitude in enumerate(GM_AMPLITUDES):
        side = amplitude * (np.cos(2 * np.pi * F1 * time + 0.3) + np.cos(2 * np.pi * F2 * time - 1.1))
        current = GM["a1"] * side + GM["a2"] * side ** 2 + GM["a3"] * side ** 3 + GM["a5"] * side ** 5
        names.append(write(f"gm_{index}.dat", ["time", "ip", "vp"], [time, current, side],
                           f"two {amplitude} V tones through the gm polynomial", folder).name)

    # Gate sweeps with the pair offsets in both orders
    for order, (vos_p, vos_n) in {"": (SWITCH["vos_p"], SWITCH["vos_n"]),
                                  "swapped_": (SWITCH["vos_n"], SWITCH["vos_p"])}.items():
        for seed, (kind, currents) in enumerate(SWITCH_CURRENTS.items()):
            name = f"switch_{order}{kind}.dat"
            switch_sweep(folder, name, vos_p, vos_n, SWITCH["vsw"], currents, seed)
            names.append(name)

    # Differential sweep of the IF pins about VCM
    sweep = np.linspace(-0.7, 0.7, 141)
    common = np.full_like(sweep, 0.6)
    deviation_p, deviation_n = sweep / 2, -sweep / 2
    currents = [np.polynomial.polynomial.polyval(deviation, LOAD) for deviation in (deviation_p, deviation_n)]
    names.append(write("load.dat", ["vd", "ifp", "ifn", "vcm", "iifp", "iifn"],
                       [sweep, common + deviation_p, common + deviation_n, common, *currents],
                       "pin currents of the load polynomial", folder).name)

    # Loop gain of one pole with a far second pole
    frequency = np.logspace(3, 9, 61)
    loop = LOOP["t0"] / ((1 + 1j * frequency / LOOP["fp"]) * (1 + 1j * frequency / LOOP["second"]))
    names.append(write("loop.dat", ["frequency", "loop_re", "loop_im"], [frequency, loop.real, loop.imag],
                       "one-pole common-mode loop gain", folder).name)

    # Single-tone compression of a1 x + a3 x^3 in 0.5 dB steps
    level = np.arange(-40.0, 0.01, 0.5)
    amplitude = 10 ** (level / 20)
    gain = 20 * np.log10(np.abs(COMPRESSION["a1"] + 0.75 * COMPRESSION["a3"] * amplitude ** 2))
    names.append(write("compression.dat", ["level", "gain"], [level, gain],
                       "compression sweep in dB of the input amplitude", folder).name)

    # IM2 phasor over a few trim codes
    codes = np.array(TRIM_CODES, dtype=float)
    phasor = TRIM["alpha"] + TRIM["beta"] * codes
    names.append(write("trim.dat", ["code", "im2_re", "im2_im"], [codes, phasor.real, phasor.imag],
                       "IM2 phasor, affine in the code", folder).name)

    for name in names:
        damage(folder, name)
    return names


if __name__ == "__main__":
    main()
