#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from post import MeasureError, lock_time, read_table  # noqa: E402

BAND = 0.02
CURRENT = "ic"


def read_current(path):
    table = read_table(path)
    if CURRENT not in table:
        raise MeasureError(f"{path} has no vector {CURRENT}")
    return table["time"], table[CURRENT]


def draw(runs, run_label):
    """Each mode's detector current after the supply ramp, and its lock time in seconds."""
    currents = {mode: read_current(path) for mode, path in runs.items()}
    locks = {mode: lock_time(time, current, 0.0, BAND) for mode, (time, current) in currents.items()}

    figure, axes = plt.subplots(len(currents), 1, sharex=True, figsize=(6.4, 2.4 * len(currents) + 0.8),
                                squeeze=False)
    for axis, (mode, (time, current)) in zip(axes[:, 0], currents.items()):
        final = current[-1] * 1e6
        axis.axhspan(final * (1 - BAND), final * (1 + BAND), color="C2", alpha=0.3, label="final value ±2%")
        axis.plot(time * 1e6, current * 1e6, color="C0")
        axis.axvline(locks[mode] * 1e6, color="C3", linestyle="--", label=f"lock at {locks[mode] * 1e6:.1f} us")
        axis.set_ylabel(f"{mode} I_c (uA)")
        axis.set_ylim(0, final * 1.25)
        axis.grid(True, alpha=0.3)
        axis.legend(loc="lower right", fontsize=8)
    axes[-1, 0].set_xlabel("time from the start of the supply ramp (us)")
    figure.suptitle(f"Detector current from power-up, loop tracking\n{run_label}", fontsize=10)
    figure.tight_layout()
    return figure, locks


def main(runs, target, run_label):
    figure, locks = draw(runs, run_label)
    figure.savefig(target, dpi=80)
    plt.close(figure)
    return locks


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Plot the loop lock from the startup bench's startup_ic.txt.")
    parser.add_argument("--low-power", required=True, metavar="STARTUP_IC_TXT", help="run at rx_mode 1")
    parser.add_argument("--boosted", required=True, metavar="STARTUP_IC_TXT", help="run at rx_mode 2")
    parser.add_argument("--run", required=True, help="the run that made the files, for the title")
    parser.add_argument("target", metavar="PNG")
    args = parser.parse_args()
    try:
        found = main({"low-power": args.low_power, "boosted": args.boosted}, args.target, args.run)
    except MeasureError as error:
        sys.exit(f"plot_lock.py: {error}")
    for mode, seconds in found.items():
        print(f"{mode}: lock at {seconds * 1e6:.3f} us")
