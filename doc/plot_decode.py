#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from post import BIT, PATTERN, MeasureError, read_table, read_times  # noqa: E402

DETECTOR = {"low-power": "vdet1", "boosted": "vdet4"}
BASEBAND = ("v(xdut.xanalog.vbbp)", "v(xdut.xanalog.vbbn)")
DOUT = "v(dout)"
LEAD = 0.5e-6
TAIL = 2e-6


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path} has no vector {name}")
    return table[name]


def draw(plot_file, times_file, mode, run_label):
    table = read_table(plot_file)
    times = read_times(times_file)
    for name in ("t_hold", "t_pattern"):
        if name not in times:
            raise MeasureError(f"{times_file} gives no {name}")
    vdet = column(table, f"v(xdut.xanalog.{DETECTOR[mode]})", plot_file)
    baseband = column(table, BASEBAND[0], plot_file) - column(table, BASEBAND[1], plot_file)
    dout = column(table, DOUT, plot_file)

    # Window from just before hold to the end of the pattern's tail
    # A low-power run at -30 dBm goes on with the tester's procedure in a second hold, which is left out.
    t_hold, t_pattern = times["t_hold"], times["t_pattern"]
    t_end = t_pattern + len(PATTERN) * BIT
    if not table["time"][0] <= t_hold - LEAD < t_end <= table["time"][-1]:
        raise MeasureError(f"{plot_file} does not cover the hold edge and the whole pattern")
    window = (table["time"] >= t_hold - LEAD) & (table["time"] <= t_end + TAIL)
    time_us = (table["time"][window] - t_hold) * 1e6
    edges_us = [(t_pattern + index * BIT - t_hold) * 1e6 for index in range(len(PATTERN) + 1)]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))
    axes[0].plot(time_us, vdet[window])
    axes[0].set_ylabel(f"{DETECTOR[mode]} (V)")
    axes[1].plot(time_us, 1e3 * baseband[window])
    axes[1].set_ylabel("vbbp - vbbn (mV)")
    axes[2].plot(time_us, dout[window])
    axes[2].set_ylabel("dout (V)")
    axes[2].set_xlabel("time from the rising edge of hold (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.axvline(0.0, color="C3", linestyle="--", linewidth=0.8)
        for edge in edges_us:
            axis.axvline(edge, color="0.5", linewidth=0.6)
    for index, symbol in enumerate(PATTERN):
        axes[0].text((edges_us[index] + edges_us[index + 1]) / 2, 1.02, symbol, ha="center", va="bottom",
                     transform=axes[0].get_xaxis_transform())
    figure.suptitle(f"Pattern {PATTERN} through the test path, {mode} mode\n{run_label}", fontsize=10)
    figure.tight_layout()
    return figure


def main(plot_file, times_file, target, mode, run_label):
    figure = draw(plot_file, times_file, mode, run_label)
    figure.savefig(target, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Plot the decode bench's pattern run.")
    parser.add_argument("plot_file", metavar="DECODE_PLOT_TXT")
    parser.add_argument("times_file", metavar="DECODE_TIMES_TXT")
    parser.add_argument("target", metavar="PNG")
    parser.add_argument("--mode", choices=sorted(DETECTOR), required=True, help="rx_mode of the run")
    parser.add_argument("--run", required=True, help="the run that made the files, for the title")
    args = parser.parse_args()
    try:
        main(args.plot_file, args.times_file, args.target, args.mode, args.run)
    except MeasureError as error:
        sys.exit(f"plot_decode.py: {error}")
