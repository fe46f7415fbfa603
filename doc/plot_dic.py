#!/usr/bin/env python3
import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("mode", "pin_dbm", "dic_ua", "source")
MODES = {"lp": ("low-power", "C0"), "boost": ("boosted", "C1")}
SOURCES = ("model", "transistor")


class InputError(Exception):
    pass


def read_points(path):
    """Input power and detector current change of each mode and source, sorted by power."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise InputError(f"{path} is empty")
        missing = [name for name in COLUMNS if name not in reader.fieldnames]
        if missing:
            raise InputError(f"{path} has no column {', '.join(missing)}")
        points = {}
        for line, row in enumerate(reader, start=2):
            if None in row or None in row.values():
                raise InputError(f"{path} line {line} does not have {len(reader.fieldnames)} fields")
            mode, source = row["mode"].strip(), row["source"].strip()
            if mode not in MODES:
                raise InputError(f"{path} line {line}: unknown mode '{mode}'")
            if source not in SOURCES:
                raise InputError(f"{path} line {line}: unknown source '{source}'")
            try:
                pin_dbm, dic_ua = float(row["pin_dbm"]), float(row["dic_ua"])
            except ValueError:
                raise InputError(f"{path} line {line}: cannot read '{row['pin_dbm']}', '{row['dic_ua']}'") from None
            # A log axis drops a change that is not positive without a word, so refuse it here.
            if not (math.isfinite(pin_dbm) and math.isfinite(dic_ua) and dic_ua > 0):
                raise InputError(f"{path} line {line}: the change must be a positive number, not {row['dic_ua']}")
            points.setdefault((mode, source), []).append((pin_dbm, dic_ua))
    if not points:
        raise InputError(f"{path} has no data")
    absent = [mode for mode in MODES if not any(key[0] == mode for key in points)]
    if absent:
        raise InputError(f"{path} has no row in mode {', '.join(absent)}")
    return {key: np.array(sorted(values)).T for key, values in points.items()}


def draw(source, run_label):
    points = read_points(source)

    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for mode, (name, colour) in MODES.items():
        if (mode, "model") in points:
            pin_dbm, dic_ua = points[mode, "model"]
            axis.plot(pin_dbm, dic_ua, color=colour, label=f"{name}, model")
        if (mode, "transistor") in points:
            pin_dbm, dic_ua = points[mode, "transistor"]
            axis.plot(pin_dbm, dic_ua, color=colour, linestyle="none", marker="o", label=f"{name}, transistors")
    axis.set_yscale("log")
    axis.set_xlabel("input power at rfin (dBm)")
    axis.set_ylabel("detector current change (uA)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Detector current change against input power\n{run_label}", fontsize=10)
    figure.tight_layout()
    return figure


def main(source, target, run_label):
    figure = draw(source, run_label)
    figure.savefig(target, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Plot the detector current change of both modes against power.")
    parser.add_argument("source", metavar="CSV", help="columns " + ",".join(COLUMNS))
    parser.add_argument("target", metavar="PNG")
    parser.add_argument("--run", required=True, help="the run and corner that made the CSV, for the title")
    args = parser.parse_args()
    try:
        main(args.source, args.target, args.run)
    except (InputError, OSError) as error:
        sys.exit(f"plot_dic.py: {error}")
