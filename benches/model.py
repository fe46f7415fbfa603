#!/usr/bin/env python3
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from post import MeasureError, read_table, run_folder, vdd  # noqa: E402
from spice_run import corner_deck, signoff_inputs, simulate  # noqa: E402
from bugwake_model import Stage, band_noise, burst_change, change_error_db, sensitivity  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODES = {1: "lp", 2: "boost"}
PIN_HIGH = -30
PIN_LOW = -50
SLICER_SEEDS = (1, 2, 3)
STAGE_FIGURES = ("drive_lock", "ic0", "ib0", "vdet0", "vb0", "vfeed0", "base_gain", "base_noise")
SLICER_FIGURES = ("upper_trip_mv", "lower_trip_mv", "hysteresis_mv", "trip_ua")
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


# MISMATCH SAMPLES OF THE SLICER
# A corner's header carries the process sections without mismatch. The slicer's offset comes from the same
# sections with mismatch at fixed seeds, as signoff draws its own samples.
def mismatch_header(text, seed):
    lines = []
    switched = 0
    for line in text.splitlines():
        match = re.match(r"(?i)^(\.lib\s+(\S+)\s+)(\w+?)(_mismatch)?\s*$", line)
        if match and os.path.basename(match[2]) in MISMATCH_LIBRARIES:
            line = f"{match[1]}{match[3]}_mismatch"
            switched += 1
        elif re.match(r"(?i)^\.option\s+seed\s*=", line):
            continue
        lines.append(line)
    if switched != len(MISMATCH_LIBRARIES):
        raise MeasureError(f"the header has {switched} of the {len(MISMATCH_LIBRARIES)} process sections")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def slicer_threshold(nominal, samples):
    """Nominal trip and the largest rise of a mismatch sample above it, both as detector current."""
    if not samples:
        raise MeasureError("the slicer has no mismatch samples")
    return nominal, max(0.0, max(samples) - nominal)


# PARAMETERS FROM THE BLOCK SIMULATIONS
def lock_slope(vb, ic, ic0, span=1.25):
    """Base volts per neper of collector current about the lock point, from the DC sweep."""
    vb = np.asarray(vb, dtype=float)
    ic = np.asarray(ic, dtype=float)
    near = (ic > ic0 / span) & (ic < ic0 * span)
    if np.count_nonzero(near) < 3:
        raise MeasureError("the DC sweep has too few points about the lock point")
    rate = np.polyfit(vb[near], np.log(ic[near]), 1)[0]
    if rate <= 0:
        raise MeasureError("the collector current falls with the base voltage")
    return 1 / rate


def corner_below(freq, magnitude, side):
    """Frequency where a magnitude falls 3 dB below its peak, on the high or the low side of the peak."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / np.sqrt(2)
    if side == "high":
        part = slice(peak, None)
    elif side == "low":
        part = slice(None, peak + 1)
    else:
        raise ValueError(side)
    fs, ms = freq[part], magnitude[part]
    below = np.nonzero(ms < level)[0]
    if side == "high":
        if not len(below):
            raise MeasureError("the impedance does not fall 3 dB within the sweep")
        index = below[0]
        pair = (index - 1, index)
    else:
        if not len(below):
            raise MeasureError("the transimpedance does not fall 3 dB below its peak within the sweep")
        index = below[-1]
        pair = (index, index + 1)
    fraction = (level - ms[pair[0]]) / (ms[pair[1]] - ms[pair[0]])
    return float(np.exp(np.log(fs[pair[0]]) + fraction * (np.log(fs[pair[1]]) - np.log(fs[pair[0]]))))


def vdet_capacitance(freq, impedance):
    corner = corner_below(freq, impedance, "high")
    return 1 / (2 * np.pi * corner * float(np.max(impedance)))


def hold_edge_current(step_mv, transimpedance):
    """Detector current that a '1' needs beyond the threshold because the hold edge left the slicer input low."""
    if transimpedance <= 0:
        raise MeasureError("the transimpedance must be positive")
    return max(0.0, -step_mv * 1e-3) / transimpedance


# RUNS
def stage_parameters(folder, header, netlist, mode, supply):
    work = os.path.join(folder, f"stage_{MODES[mode]}")
    os.makedirs(work, exist_ok=True)
    deck = corner_deck(os.path.join(BENCHES, "model_stage.sp"), header, netlist, {"rx_mode": mode})
    figures = simulate(work, "model_stage", deck, STAGE_FIGURES, tag="model.py")
    return read_stage(work, figures, supply)


def read_stage(work, figures, supply):
    """The stage, the baseband transimpedance, the noise band's lower end and the baseband noise of one run."""
    sweep = read_table(os.path.join(work, "model_sweep.txt"))
    impedance = read_table(os.path.join(work, "model_impedance.txt"))
    noise = read_table(os.path.join(work, "model_noise.txt"))
    ic0, ib0 = figures["ic0"], figures["ib0"]
    if ic0 <= 0 or ib0 <= 0:
        raise MeasureError(f"the detector is off at its lock point ({ic0:g} A)")
    freq = impedance["frequency"]
    stage = Stage(
        ic0=ic0,
        beta=ic0 / ib0,
        slope_volts=lock_slope(sweep["vb_sweep"], sweep["ic_sweep"], ic0),
        feed_ohm=(figures["vfeed0"] - figures["vb0"]) / ib0,
        base_gain=figures["base_gain"],
        ceiling_amps=float(np.max(sweep["ic_sweep"])),
        shunt_ohm=(supply - figures["vdet0"]) / ic0,
        vdet_farads=vdet_capacitance(freq, impedance["z_vdet"]),
        vdd=supply,
    )
    transimpedance = float(np.max(impedance["z_baseband"]))
    # The band starts at the coupling high-pass, below which the chain passes no signal.
    f_low = corner_below(freq, impedance["z_baseband"], "low")
    baseband_noise = band_noise(noise["frequency"], noise["inoise_spectrum"], f_low)
    return stage, figures, transimpedance, f_low, baseband_noise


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
        stage, figures, transimpedance, f_low, baseband_noise = stage_parameters(folder, header, netlist, mode,
                                                                                 supply)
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
