#!/usr/bin/env python3
"""Plot of a channel run"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(data_path, png_path, title):
    with open(data_path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        data = np.loadtxt(handle, ndmin=2)
    column = {name: data[:, index] for index, name in enumerate(names)}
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
    print(f"plot_channel: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_channel.py DATA PNG TITLE", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
