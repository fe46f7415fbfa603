#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post import MeasureError, decode_errors, read_table, read_times, run_folder, vdd  # noqa: E402
from spice_run import corner_deck, signoff_inputs, simulate  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CARRIER_FIGURES = ("ic_idle_ua", "dic_ua", "points_per_cycle")

def main():
    folder = run_folder()
    header, netlist = signoff_inputs()
    try:
        cold = int(float(os.environ["SIGNOFF_TEMP"]) < 0)
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set") from None
    benches = os.path.join(ROOT, "benches")

    # A mismatch sample keeps the burst and the pattern in one netlist, because another netlist draws other
    # mismatch from the same seed.
    if os.environ.get("SIGNOFF_SEED"):
        deck = corner_deck(os.path.join(benches, "decode.sp"), header, netlist, {"cold": cold})
        figures = simulate(folder, "decode", deck, CARRIER_FIGURES, tag="decode.py")
    else:
        deck = corner_deck(os.path.join(benches, "decode_rf.sp"), header, netlist)
        figures = simulate(folder, "decode_rf", deck, CARRIER_FIGURES, tag="decode.py")
        if figures["dic_ua"] > 0:
            deck = corner_deck(os.path.join(benches, "decode.sp"), header, netlist,
                               {"cold": cold, "burst_run": 0, "step": f"{figures['dic_ua'] * 1e-6:.6e}"})
            simulate(folder, "decode", deck, tag="decode.py")
    if figures["dic_ua"] <= 0:
        raise MeasureError(f"the burst moved the detector current by {figures['dic_ua']:g} uA, so no step was injected")

    table = read_table(os.path.join(folder, "decode_dout.txt"))
    times = read_times(os.path.join(folder, "decode_times.txt"))
    errors = decode_errors(table["time"], table["v(dout)"], vdd(), times["t_hold"], times["t_pattern"])
    for name in CARRIER_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"decode.py: {error}", file=sys.stderr)
        sys.exit(1)
