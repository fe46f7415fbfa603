#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import check_log, corner_deck, simulate  # noqa: E402
from detector_blocks import BENCHES, MODES, STAGE_FIGURES, read_stage  # noqa: E402
from post import MeasureError  # noqa: E402
from bugwake_model import burst_change, change_error_db  # noqa: E402

SWEEP = np.arange(-70, -9, 1.0)
# Transistor points a mode, as the (high, low) powers of one burst run. Low-power runs carry one burst.
POINTS = {1: [(-50, None), (-30, None), (-15, None)], 2: [(-30, -50), (-20, -60), (-10, -40)]}


def bursts(folder, header, netlist, mode, drive, bound_points, pin_high, pin_low=None):
    """Detector current change of carrier bursts on the RF path at the lock point, one burst in low-power mode
    and two in boosted mode."""
    if (mode == 2) != (pin_low is not None):
        raise MeasureError("boosted mode runs a second burst and low-power mode none")
    work = os.path.join(folder, f"burst_{MODES[mode]}")
    os.makedirs(work, exist_ok=True)
    needed = ("dic_high_ua", "points_high") + (("dic_low_ua", "points_low") if mode == 2 else ())
    params = {"rx_mode": mode, "drive": f"{drive:.6f}", "pin_high": pin_high, "bound_points": bound_points}
    if pin_low is not None:
        params["pin_low"] = pin_low
    deck = corner_deck(os.path.join(BENCHES, "model_burst.sp"), header, netlist, params)
    return simulate(work, f"model_burst_{bound_points}_{pin_high}", deck, needed, tag="model_sweep.py")


def corner_points(run, corner, vdd, bound_points):
    """Model curve of one corner from the stage deck in the model bench's run folder of that corner, and the
    transistor points from bursts with the same header and cells."""
    rows = []
    for mode, tag in MODES.items():
        work = os.path.join(run, f"stage_{tag}")
        log = os.path.join(work, "model_stage.log")
        if not os.path.exists(log):
            raise MeasureError(f"{log} is missing: run the model bench at {corner} first")
        with open(log, errors="replace") as handle:
            figures = check_log(handle.read(), STAGE_FIGURES)
        stage = read_stage(work, figures, vdd)["stage"]
        for p_dbm in SWEEP:
            rows.append((tag, p_dbm, burst_change(stage, p_dbm) * 1e6, "model"))

        header = os.path.join(run, "header.spice")
        netlist = os.path.join(run, "cells.spice")
        folder = os.path.join("build", "model_sweep", corner)
        measured = []
        for high, low in POINTS[mode]:
            result = bursts(folder, header, netlist, mode, figures["drive_lock"], bound_points, high, low)
            measured.append((high, result["dic_high_ua"]))
            if low is not None:
                measured.append((low, result["dic_low_ua"]))
        for p_dbm, dic_ua in sorted(measured):
            model = burst_change(stage, p_dbm) * 1e6
            rows.append((tag, p_dbm, dic_ua, "transistor"))
            rows.append((tag, p_dbm, model, "model_at_point"))
    return rows


def write_csv(path, rows):
    with open(path, "w") as handle:
        handle.write("mode,pin_dbm,dic_ua,source\n")
        for tag, p_dbm, dic_ua, source in rows:
            if source in ("model", "transistor"):
                handle.write(f"{tag},{p_dbm:g},{dic_ua:.6g},{source}\n")


def comparison(rows):
    """Model against transistors at each transistor point, as (mode, power, model, transistors, error in dB)."""
    model = {(tag, p_dbm): dic for tag, p_dbm, dic, source in rows if source == "model_at_point"}
    table = []
    for tag, p_dbm, dic, source in rows:
        if source == "transistor":
            table.append((tag, p_dbm, model[(tag, p_dbm)], dic, change_error_db(model[(tag, p_dbm)], dic)))
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the model bench's spec folder, holding one folder a corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--vdd", nargs="+", type=float, default=[1.2, 1.08, 1.32])
    parser.add_argument("--bound-points", type=int, default=32)
    options = parser.parse_args()
    if len(options.vdd) != len(options.corners):
        raise MeasureError("give one supply a corner")

    os.makedirs(os.path.join("build", "model_sweep"), exist_ok=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(options.corners)) as pool:
        jobs = {corner: pool.submit(corner_points, os.path.join(options.runs, corner), corner, vdd,
                                    options.bound_points)
                for corner, vdd in zip(options.corners, options.vdd)}
        results = {corner: job.result() for corner, job in jobs.items()}

    print("| corner | mode | input (dBm) | model (uA) | transistors (uA) | error (dB) |")
    print("|---|---|---|---|---|---|")
    for corner, rows in results.items():
        write_csv(os.path.join("build", "model_sweep", f"{corner}.csv"), rows)
        for tag, p_dbm, model, measured, error in comparison(rows):
            print(f"| {corner} | {tag} | {p_dbm:g} | {model:.4g} | {measured:.4g} | {error:.2f} |")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model_sweep.py: {error}", file=sys.stderr)
        sys.exit(1)
