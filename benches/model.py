#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from post import MeasureError, run_folder, vdd  # noqa: E402
from spice_run import corner_deck, signoff_inputs, simulate  # noqa: E402
from bugwake_model import burst_change, change_error_db, sensitivity  # noqa: E402
from detector_blocks import MODES, mismatch_header, stage_parameters  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
PIN_HIGH = -30
PIN_LOW = -50
SLICER_SEEDS = (1, 2, 3)
SLICER_FIGURES = ("upper_trip_mv", "lower_trip_mv", "hysteresis_mv", "trip_ua")


def slicer_threshold(nominal, samples):
    """Nominal trip and the largest rise of a mismatch sample above it, both as detector current."""
    if not samples:
        raise MeasureError("the slicer has no mismatch samples")
    return nominal, max(0.0, max(samples) - nominal)


def hold_edge_current(step_mv, transimpedance):
    """Detector current that a '1' needs beyond the threshold because the hold edge left the slicer input low."""
    if transimpedance <= 0:
        raise MeasureError("the transimpedance must be positive")
    return max(0.0, -step_mv * 1e-3) / transimpedance


# RUNS
def bursts(folder, header, netlist, mode, drive, bound_points, pin_high=PIN_HIGH, pin_low=PIN_LOW):
    work = os.path.join(folder, f"burst_{MODES[mode]}")
    os.makedirs(work, exist_ok=True)
    needed = ("dic_high_ua", "points_high") + (("dic_low_ua", "points_low") if mode == 2 else ())
    deck = corner_deck(os.path.join(BENCHES, "model_burst.sp"), header, netlist,
                       {"rx_mode": mode, "drive": f"{drive:.6f}", "pin_high": pin_high, "pin_low": pin_low,
                        "bound_points": bound_points})
    return simulate(work, f"model_burst_{bound_points}_{pin_high}", deck, needed, tag="model.py")


def slicer_runs(folder, header, netlist):
    with open(header) as handle:
        header_text = handle.read()
    source = os.path.join(BENCHES, "slicer.sp")
    results = []
    for seed in (None,) + SLICER_SEEDS:
        work = os.path.join(folder, "slicer" if seed is None else f"slicer_seed_{seed}")
        os.makedirs(work, exist_ok=True)
        this_header = header
        if seed is not None:
            this_header = os.path.join(work, "header_mismatch.spice")
            with open(this_header, "w") as handle:
                handle.write(mismatch_header(header_text, seed))
        deck = corner_deck(source, this_header, netlist)
        results.append(simulate(work, "slicer", deck, SLICER_FIGURES, tag="model.py"))
    return results[0], results[1:]


def hold_edge_step(folder, header, netlist, mode):
    work = os.path.join(folder, f"hold_edge_{MODES[mode]}")
    os.makedirs(work, exist_ok=True)
    deck = corner_deck(os.path.join(BENCHES, "hold_edge.sp"), header, netlist, {"rx_mode": mode})
    return simulate(work, "hold_edge", deck, ("hold_step_mv", "vdet_step_mv"), tag="model.py")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bound-points", type=int, default=32, help="carrier step bound, points a cycle")
    parser.add_argument("--halved", action="store_true", help="also run the bursts at half the step bound")
    options = parser.parse_args()

    folder = run_folder()
    header, netlist = signoff_inputs()
    supply = vdd()

    # SLICER
    nominal, samples = slicer_runs(folder, header, netlist)
    threshold, offset = slicer_threshold(nominal["trip_ua"] * 1e-6, [run["trip_ua"] * 1e-6 for run in samples])
    printed = {
        "upper_trip_mv": nominal["upper_trip_mv"],
        "lower_trip_mv": nominal["lower_trip_mv"],
        "hysteresis_mv": nominal["hysteresis_mv"],
        "hysteresis_min_mv": min(run["hysteresis_mv"] for run in samples + [nominal]),
        "slicer_trip_ua": threshold * 1e6,
        "slicer_offset_ua": offset * 1e6,
    }

    for mode, tag in MODES.items():
        blocks = stage_parameters(folder, header, netlist, mode, supply)
        stage, figures, transimpedance = blocks["stage"], blocks["figures"], blocks["transimpedance"]
        f_low, baseband_noise = blocks["f_low"], blocks["baseband_noise"]
        hold = hold_edge_step(folder, header, netlist, mode)
        needed = threshold + offset + hold_edge_current(hold["hold_step_mv"], transimpedance)
        noise_point, slicer_point, sens = sensitivity(stage, baseband_noise, figures["base_noise"], needed)

        transistors = bursts(folder, header, netlist, mode, figures["drive_lock"], options.bound_points)
        model_high = burst_change(stage, PIN_HIGH)
        printed.update({
            f"ic0_{tag}_ua": stage.ic0 * 1e6,
            f"beta_{tag}": stage.beta,
            f"slope_{tag}_mv": stage.slope_volts * 1e3,
            f"feed_{tag}_kohm": stage.feed_ohm * 1e-3,
            f"base_gain_{tag}": stage.base_gain,
            f"ceiling_{tag}_ua": stage.ceiling_amps * 1e6,
            f"shunt_{tag}_kohm": stage.shunt_ohm * 1e-3,
            f"vdet_{tag}_pf": stage.vdet_farads * 1e12,
            f"transimpedance_{tag}_kohm": transimpedance * 1e-3,
            f"noise_band_low_{tag}_khz": f_low * 1e-3,
            f"baseband_noise_{tag}_na": baseband_noise * 1e9,
            f"base_noise_{tag}_nv": figures["base_noise"] * 1e9,
            f"hold_step_{tag}_mv": hold["hold_step_mv"],
            f"threshold_{tag}_ua": needed * 1e6,
            f"sens_snr_{tag}_dbm": noise_point,
            f"sens_slicer_{tag}_dbm": slicer_point,
            f"sens_{tag}_dbm": sens,
            f"dic_model_{tag}_ua": model_high * 1e6,
            f"dic_tran_{tag}_ua": transistors["dic_high_ua"],
            f"points_{tag}": transistors["points_high"],
            f"dic_error_{tag}_db": change_error_db(model_high, transistors["dic_high_ua"] * 1e-6),
        })
        if mode == 2:
            model_low = burst_change(stage, PIN_LOW)
            printed.update({
                "dic_model_boost_low_ua": model_low * 1e6,
                "dic_tran_boost_low_ua": transistors["dic_low_ua"],
                "points_boost_low": transistors["points_low"],
                "dic_error_boost_low_db": change_error_db(model_low, transistors["dic_low_ua"] * 1e-6),
            })
        if options.halved:
            halved = bursts(folder, header, netlist, mode, figures["drive_lock"], 2 * options.bound_points)
            printed[f"halving_{tag}_db"] = change_error_db(halved["dic_high_ua"], transistors["dic_high_ua"])
            if mode == 2:
                printed["halving_boost_low_db"] = change_error_db(halved["dic_low_ua"], transistors["dic_low_ua"])

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
