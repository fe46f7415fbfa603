#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from bugwake_model import error_db, predicted_responsivity, thermal_voltage, transimpedance  # noqa: E402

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


def responsivity(values, table, temp_c):
    """Detector current responsivity from the carrier, its prediction from the test mode, and their error in dB."""
    needed = ("dic_rf", "pin_dbm", "v_bias", "pedestal", "base_gain")
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"values missing: {' '.join(missing)}")
    measured = values["dic_rf"] / (1e-3 * 10 ** (values["pin_dbm"] / 10))
    volts, amps = table
    try:
        predicted = predicted_responsivity(values["v_bias"], (volts, amps), values["pedestal"],
                                           values["base_gain"], temp_c, values["pin_dbm"])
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
    if len(argv) != 2 or argv[1] not in ("decode", "wake", "startup", "responsivity"):
        raise MeasureError("usage: post.py decode|wake|startup|responsivity")
    bench = argv[1]
    folder = run_folder()
    if bench == "responsivity":
        values = read_times(os.path.join(folder, "responsivity_values.txt"))
        table = read_table(os.path.join(folder, "responsivity_bias.txt"))
        try:
            temp_c = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise MeasureError("SIGNOFF_TEMP is not set") from None
        if len(table) != 2:
            raise MeasureError("the bias table needs a sweep and a current column")
        sweep, currents = table.values()
        measured, predicted, error = responsivity(values, (sweep, currents), temp_c)
        for name in ("dv_step", "step"):
            if name not in values:
                raise MeasureError(f"values missing: {name}")
        print(f"rf_a_per_w = {measured:.6g}")
        print(f"predicted_a_per_w = {predicted:.6g}")
        print(f"transimpedance_kohm = {transimpedance(values['dv_step'], values['step']) / 1e3:.6g}")
        print(f"error_db = {error:.4f}")
        return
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
