#!/usr/bin/env python3
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT_DB = 0.2
# Each carrier setting as rel_tol, tr_tol and bound_points of the convergence deck, with its points.
SETTINGS = {
    "decode": ((1e-3, 0.3, 0), "trapezoidal, reltol 1e-3, trtol 0.3"),
    "responsivity": ((1e-3, 1, 32), "trapezoidal, reltol 1e-3, step at most 1/32 cycle"),
}
POINTS = [("decode", 1, -30), ("decode", 2, -30), ("decode", 2, -15), ("responsivity", 1, -30)]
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
    setting, mode, pin = point
    (rel_tol, tr_tol, bound_points), _ = SETTINGS[setting]
    out = os.path.join(folder, f"{setting}_mode{mode}_{-pin}dbm")
    command = ["signoff", "sim", "signoff/bugwake.toml", "convergence", "--corner", "tt", "-j", "1",
               "--at", f"rel_tol={rel_tol}", "--at", f"tr_tol={tr_tol}", "--at", f"bound_points={bound_points}",
               "--at", f"rx_mode={mode}", "--at", f"pin_dbm={pin}", "--out", out]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = glob.glob(os.path.join(out, "spec", "convergence", "*", "run.log"))
    if done.returncode != 0 or len(logs) != 1:
        raise ConvergenceError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return read_figures(logs[0])


def table(results):
    lines = ["| bench | setting | mode | input | points a cycle | dic_ua | points at half step | dic_ua at half step "
             "| change |", "|---|---|---|---|---|---|---|---|---|"]
    for (setting, mode, pin), figures in results:
        lines.append(f"| {setting} | {SETTINGS[setting][1]} | {MODES[mode]} | {pin} dBm "
                     f"| {figures['points_per_cycle']:.1f} "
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
    moved = [point for point, figures in results if not abs(figures["change_db"]) < LIMIT_DB]
    if moved:
        raise ConvergenceError(f"the carrier figure moved by {LIMIT_DB} dB or more at {moved}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ConvergenceError, OSError) as error:
        print(f"convergence.py: {error}", file=sys.stderr)
        sys.exit(1)
