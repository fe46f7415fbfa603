#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from bugwake_model import dbm_to_watts, error_db, predicted_responsivity  # noqa: E402

BIT = 1e-6
PATTERN = "1011"
TAIL = 2e-6


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(names) < 2 or not rows:
        raise MeasureError(f"{path} has no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a garbled row: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of unequal length")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_times(path):
    """Name and value pairs that a deck echoes into a file."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    times = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}: cannot read '{line.strip()}'")
            try:
                times[words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}: cannot read '{line.strip()}'") from None
    return times


def level_at(time, voltage, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, voltage))


def high_between(time, voltage, start, stop, threshold):
    """True where the signal exceeds the threshold anywhere in [start, stop], samples and ends included."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    levels = np.concatenate([voltage[inside], [level_at(time, voltage, start), level_at(time, voltage, stop)]])
    return bool(np.any(levels > threshold))


def decode_errors(time, dout, vdd, t_hold, t_pattern, pattern=PATTERN, bit=BIT, tail=TAIL):
    """Wrong bit decisions at bit centres, a '1' before the pattern, and dout still high after the tail."""
    threshold = vdd / 2
    errors = 0
    for index, symbol in enumerate(pattern):
        high = level_at(time, dout, t_pattern + (index + 0.5) * bit) > threshold
        errors += int(high != (symbol == "1"))
    errors += int(high_between(time, dout, t_hold, t_pattern, threshold))
    end = t_pattern + len(pattern) * bit + tail
    errors += int(level_at(time, dout, end) > threshold)
    return errors


def wake_errors(time, dout, vdd, t_hold, t_burst, t_burst_end, tail=TAIL):
    """dout low at the end of the burst, high between hold and the burst, or still high after the tail."""
    threshold = vdd / 2
    errors = int(level_at(time, dout, t_burst_end) <= threshold)
    errors += int(high_between(time, dout, t_hold, t_burst, threshold))
    errors += int(level_at(time, dout, t_burst_end + tail) > threshold)
    return errors


def lock_time(time, current, t_start, band=0.02):
    """Time from t_start until the current stays within band of its final value."""
    final = current[-1]
    if final <= 0:
        raise MeasureError("the final current is not positive")
    outside = np.nonzero(np.abs(current - final) > band * final)[0]
    if len(outside) == 0:
        return 0.0
    settled = time[outside[-1] + 1] if outside[-1] + 1 < len(time) else time[-1]
    if time[-1] - settled < 0.1 * (time[-1] - time[0]):
        raise MeasureError("the current does not stay settled for the last tenth of the run")
    return float(settled - t_start)


# TESTER'S PROCEDURE
def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(times, time, value)
    return float(np.trapezoid(levels, times) / (stop - start))


def drifting_step(time, value, quiet_start, t_step, settled_start, settled_stop, points=1000):
    """Mean of a waveform over the settled window after t_step, less the line that it followed over the quiet
    window before t_step, so that a baseline still recovering through the AC coupling does not count."""
    if not quiet_start < t_step <= settled_start < settled_stop:
        raise MeasureError("the quiet window must come before the step and the settled window after it")
    if quiet_start < time[0] or settled_stop > time[-1]:
        raise MeasureError(f"window {quiet_start:g} to {settled_stop:g} s lies outside the run")
    quiet = np.linspace(quiet_start, t_step, points)
    slope, offset = np.polyfit(quiet - t_step, np.interp(quiet, time, value), 1)
    settled = np.linspace(settled_start, settled_stop, points)
    baseline = offset + slope * (settled - t_step)
    return float(np.mean(np.interp(settled, time, value) - baseline))


def responsivity(dic, pin_dbm, v_bias, pedestal, base_gain, table, temp_c):
    """RF responsivity of a burst, its prediction from the held bias by the square law, and their error in dB."""
    measured = dic / dbm_to_watts(pin_dbm)
    try:
        predicted = predicted_responsivity(v_bias, table, pedestal, base_gain, temp_c, pin_dbm)
        error = error_db(predicted, measured)
    except ValueError as problem:
        raise MeasureError(str(problem)) from None
    return measured, predicted, error


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set") from None


def main(argv):
    if len(argv) != 2 or argv[1] not in ("decode", "wake", "startup"):
        raise MeasureError("usage: post.py decode|wake|startup")
    bench = argv[1]
    folder = run_folder()
    if bench == "startup":
        table = read_table(os.path.join(folder, "startup_ic.txt"))
        current = next(values for name, values in table.items() if name != "time")
        print(f"lock_us = {lock_time(table['time'], current, 0.0) * 1e6:.3f}")
        return
    table = read_table(os.path.join(folder, f"{bench}_dout.txt"))
    times = read_times(os.path.join(folder, f"{bench}_times.txt"))
    time, dout = table["time"], table["v(dout)"]
    if bench == "decode":
        errors = decode_errors(time, dout, vdd(), times["t_hold"], times["t_pattern"])
    else:
        errors = wake_errors(time, dout, vdd(), times["t_hold"], times["t_burst"], times["t_burst_end"])
    print(f"errors = {errors}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"post.py: {error}", file=sys.stderr)
        sys.exit(1)
