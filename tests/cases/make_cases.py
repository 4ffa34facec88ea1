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


def write(name, header, columns, comment):
    path = HERE / name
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


if __name__ == "__main__":
    main()
