#!/usr/bin/env python3
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decode import SAMPLE_TR_TOL, TR_TOL  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT_DB = 0.2
# decode's bursts as mode, input power, trtol at reltol 1e-3, and whether the model is compared with the change.
# Each runs decode's own RF deck at its trtol and again at an eighth of it. Only those compared must hold within
# LIMIT_DB.
POINTS = [(1, -30, TR_TOL[(1, -30.0)], True), (2, -30, TR_TOL[(2, -30.0)], True), (2, -50, TR_TOL[(2, -50.0)], True),
          (2, -15, TR_TOL[(2, -15.0)], False), (2, -50, SAMPLE_TR_TOL[(2, -50.0)], False)]
FIGURES = ("points_per_cycle", "dic_ua", "points_per_cycle_half", "dic_half_ua", "change_db")
MODES = {1: "low-power", 2: "boosted"}


class ConvergenceError(Exception):
    pass


def read_figures(log):
    """The last value of each figure that a run printed."""
    with open(log, errors="replace") as handle:
        text = handle.read()
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ConvergenceError(f"{log} has no {', '.join(missing)}")
    try:
        return {name: float(figures[name]) for name in FIGURES}
    except ValueError:
        raise ConvergenceError(f"{log} has a garbled figure") from None


def run(point, folder):
    mode, pin, tr_tol, _ = point
    out = os.path.join(folder, f"mode{mode}_{-pin}dbm_trtol{tr_tol:g}")
    command = ["signoff", "sim", "signoff/bugwake.toml", "convergence", "--corner", "tt", "-j", "1",
               "--at", "halved=1", "--at", f"tr_tol={tr_tol}", "--at", f"rx_mode={mode}", "--at", f"pin_dbm={pin}",
               "--out", out]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = glob.glob(os.path.join(out, "spec", "convergence", "*", "run.log"))
    if done.returncode != 0 or len(logs) != 1:
        raise ConvergenceError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return read_figures(logs[0])


def table(results):
    lines = ["| mode | input | setting | compared with the model | points a cycle | dic_ua | points at half step "
             "| dic_ua at half step | change |", "|---|---|---|---|---|---|---|---|---|"]
    for (mode, pin, tr_tol, compared), figures in results:
        lines.append(f"| {MODES[mode]} | {pin} dBm | trapezoidal, reltol 1e-3, trtol {tr_tol:g} "
                     f"| {'yes' if compared else 'no'} | {figures['points_per_cycle']:.1f} "
                     f"| {figures['dic_ua']:.4g} | {figures['points_per_cycle_half']:.1f} "
                     f"| {figures['dic_half_ua']:.4g} | {figures['change_db']:+.3f} dB |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise ConvergenceError("usage: convergence.py TABLE")
    folder = os.path.join(os.path.dirname(os.path.abspath(argv[1])), "convergence")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(zip(POINTS, pool.map(lambda point: run(point, folder), POINTS)))
    with open(argv[1], "w") as handle:
        handle.write(table(results))
    print(table(results), end="")
    moved = [point[:2] for point, figures in results if point[3] and not abs(figures["change_db"]) < LIMIT_DB]
    if moved:
        raise ConvergenceError(f"the carrier figure moved by {LIMIT_DB} dB or more at {moved}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ConvergenceError, OSError) as error:
        print(f"convergence.py: {error}", file=sys.stderr)
        sys.exit(1)
