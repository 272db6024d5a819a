#!/usr/bin/env python3
"""Plots of channel and sweep runs"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        data = np.loadtxt(handle, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def channel(data_path, png_path, title):
    column = read(data_path)
    time = column["time"] * 1e6

    # three panels on one time axis
    figure, (tone, vdet, busy) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=80,
                                              gridspec_kw={"height_ratios": [1, 2, 1]})
    tone.plot(time, column["tone"] * 1e3, linewidth=0.5, color="tab:gray")
    tone.set_ylabel("tone (mV)")
    vdet.plot(time, column["v(vdet)"] * 1e3, linewidth=0.8, label="vdet")
    vdet.plot(time, column["v(xdut.xanalog.vth)"] * 1e3, linewidth=0.8, label="threshold")
    vdet.set_ylabel("mV")
    vdet.legend(loc="upper left", fontsize=8)
    busy.plot(time, column["v(busy)"], linewidth=0.8, color="tab:red")
    busy.set_ylabel("busy (V)")
    busy.set_xlabel("time (us)")
    tone.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


def sweep(png_path, title, *corner_paths):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=80)

    # mean vdet over the last three IF periods of each step
    steps = [0, 5, 7, 10, 14, 20, 28, 35, 42, 50]
    for item in corner_paths:
        corner, path = item.split("=", 1)
        column = read(path)
        time, vdet = column["time"], column["v(vdet)"]
        ends = [15.95e-6] + [20.95e-6 + 5e-6 * index for index in range(9)]
        means = [vdet[(time > end - 2.5e-6) & (time <= end)].mean() * 1e3 for end in ends]
        axis.plot(steps[1:], means[1:], marker="o", markersize=3, label=corner)
    axis.set_xlabel("tone, differential peak (mV)")
    axis.set_ylabel("vdet (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


def flags(values_path, png_path, title):
    # flag level of each sample, from the rows that judge the highest level
    levels = {}
    with open(values_path) as handle:
        header = handle.readline().strip().split(",")
        if header[:3] != ["row", "where", "value"]:
            raise SystemExit(f"plots.py: {values_path} is not a values table")
        for line in handle:
            row, where, value = line.strip().split(",")[:3]
            if row in ("flag_level_below_20mv", "flag_level_below_20mv_low_supply"):
                corner, _, sample = where.partition(" sample ")
                levels.setdefault(corner, []).append((int(sample), float(value)))
    if not levels:
        raise SystemExit(f"plots.py: no flag levels in {values_path}")

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=80)
    names = sorted(levels, key=lambda name: (name.split()[0] != "ss_cold", name.split()[0] != "tt", name))
    for position, corner in enumerate(names):
        samples = sorted(levels[corner])
        axis.plot([position] * len(samples), [value for _, value in samples], "o", markersize=5)
        for sample, value in samples:
            axis.annotate(str(sample), (position, value), xytext=(6, -3), textcoords="offset points", fontsize=7)
    axis.axhline(24, color="tab:red", linewidth=0.8, linestyle="--", label="highest allowed, 24 dBmV")
    axis.set_xticks(range(len(names)), names, fontsize=8)
    axis.set_xlim(-0.5, len(names) - 0.5)
    axis.set_ylabel("flag level (dBmV)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) >= 5 and sys.argv[1] == "channel":
        channel(*sys.argv[2:5])
    elif len(sys.argv) >= 5 and sys.argv[1] == "sweep":
        sweep(*sys.argv[2:])
    elif len(sys.argv) == 5 and sys.argv[1] == "flags":
        flags(*sys.argv[2:5])
    else:
        print("usage: plots.py channel DATA PNG TITLE | plots.py sweep PNG TITLE CORNER=DATA ... | "
              "plots.py flags VALUES PNG TITLE", file=sys.stderr)
        sys.exit(2)
    print(f"plots.py: wrote {sys.argv[2] if sys.argv[1] == 'sweep' else sys.argv[3]}")
