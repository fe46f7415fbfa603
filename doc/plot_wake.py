#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    with open(source) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    time_us = columns["time"] * 1e6
    window = time_us > time_us[-1] - 4.0

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))
    axes[0].plot(time_us[window], columns["v(xdut.xanalog.vdet1)"][window])
    axes[0].set_ylabel("vdet1 (V)")
    baseband = columns["v(xdut.xanalog.vbbp)"] - columns["v(xdut.xanalog.vbbn)"]
    axes[1].plot(time_us[window], 1e3 * baseband[window])
    axes[1].set_ylabel("baseband (mV)")
    axes[2].plot(time_us[window], columns["v(dout)"][window])
    axes[2].set_ylabel("dout (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("300 ns burst at -30 dBm, low-power mode, tt (det_core extracted)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake.py WAKE_PLOT_TXT PNG")
    main(sys.argv[1], sys.argv[2])
