#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post import MeasureError, level_at, read_table, read_times, run_folder, vdd  # noqa: E402

MODES = range(4)
DETECT = {1: "v(det1)", 2: "v(det4)"}  # output of each wake mode


def crossings(time, level, threshold, start):
    """Times from start on at which the level crosses the threshold, each with +1 rising or -1 falling."""
    above = level > threshold
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = level[index], level[index + 1]
        when = float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
        if when >= start:
            found.append((when, 1 if above[index + 1] else -1))
    return found


def longest_pulse(time, trk, threshold, start):
    """Longest time that trk spends above the threshold between a rise and a fall after start, 0 without one."""
    if level_at(time, trk, start) > threshold:
        raise MeasureError(f"trk is high at {start:g} s, in hold")
    longest, rise = 0.0, None
    for when, edge in crossings(time, trk, threshold, start):
        if edge > 0:
            rise = when
        elif rise is not None:
            longest = max(longest, when - rise)
            rise = None
    return longest


def first_rise(time, level, threshold, start):
    rises = [when for when, edge in crossings(time, level, threshold, start) if edge > 0]
    return rises[0] if rises else None


def rise_lag(time, trk, detect, threshold, start):
    """Time from the first rise of the newly latched det1 or det4 to the first rise of trk, both after start."""
    detect_rise = first_rise(time, detect, threshold, start)
    trk_rise = first_rise(time, trk, threshold, start)
    if detect_rise is None:
        raise MeasureError("the new mode's det1 or det4 never rises")
    if trk_rise is None:
        raise MeasureError("trk never rises in the new wake mode")
    return trk_rise - detect_rise


def measure(folder, supply):
    """Longest trk pulse over every pair of held and next mode, and the least lag of trk behind det1 or det4."""
    times = read_times(os.path.join(folder, "hold_fall_times.txt"))
    missing = [name for name in ("t_hold", "t_change", "t_track") if name not in times]
    if missing:
        raise MeasureError(f"times missing: {' '.join(missing)}")
    threshold = supply / 2
    pulse, lags = 0.0, []
    for held in MODES:
        for following in MODES:
            if held == following:
                continue
            case = f"{held:02b} to {following:02b}"
            table = read_table(os.path.join(folder, f"hold_fall_{held}{following}.txt"))
            if "time" not in table or "v(trk)" not in table or any(name not in table for name in DETECT.values()):
                raise MeasureError(f"{case}: columns missing")
            time, trk = table["time"], table["v(trk)"]

            # Tracked in the held mode, settled in the next
            if (level_at(time, trk, times["t_hold"]) > threshold) != (held in DETECT):
                raise MeasureError(f"{case}: trk does not follow the held mode before hold")
            if (level_at(time, trk, time[-1]) > threshold) != (following in DETECT):
                raise MeasureError(f"{case}: trk does not follow the next mode at the end")

            pulse = max(pulse, longest_pulse(time, trk, threshold, times["t_change"]))
            if following in DETECT:
                lags.append(rise_lag(time, trk, table[DETECT[following]], threshold, times["t_track"]))
    return pulse, min(lags)


def main():
    pulse, lag = measure(run_folder(), vdd())
    print(f"trk_pulse_ps = {pulse * 1e12:.1f}")
    print(f"trk_lag_ps = {lag * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"hold_fall.py: {error}", file=sys.stderr)
        sys.exit(1)
