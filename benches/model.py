#!/usr/bin/env python3
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from post import MeasureError, run_folder, vdd  # noqa: E402
from spice_run import corner_deck, signoff_inputs, simulate  # noqa: E402
from bugwake_model import sensitivity  # noqa: E402
from detector_blocks import MODES, mismatch_header, stage_parameters  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
SLICER_SEEDS = (1, 2, 3)
SLICER_FIGURES = ("upper_trip_mv", "lower_trip_mv", "hysteresis_mv", "trip_ua")
SLICER_BOUND = 1e-6
SLICER_BISECTIONS = 10
SAMPLE_SPAN = 32  # grid steps each side of the nominal trip, a power of two
# Failures of a sample run that the whole range is searched again for. The timestep failure comes and goes with
# the step amplitude: a run at ss_cold stopped at 61.5 nA and passed at the amplitudes of the whole search.
SEARCH_AGAIN = re.compile(r"step_min tripped|step_max did not trip|timestep too small", re.I)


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


def sample_bracket(nominal_amps):
    """Slicer deck parameters that search a mismatch sample's trip near the nominal one, on the nominal run's grid,
    or None where that bracket would reach below zero."""
    grid = SLICER_BOUND / 2 ** SLICER_BISECTIONS
    steps = round(nominal_amps / grid)
    if abs(steps * grid - nominal_amps) > 1e-2 * grid:
        raise MeasureError(f"the nominal trip {nominal_amps:g} A lies off the slicer deck's grid")
    if steps < SAMPLE_SPAN:
        return None
    return {"step_min": f"{(steps - SAMPLE_SPAN) * grid:.9e}", "step_max": f"{(steps + SAMPLE_SPAN) * grid:.9e}",
            "bisections": (2 * SAMPLE_SPAN).bit_length() - 1}


# RUNS
def slicer_run(work, header, netlist, name="slicer", params=None):
    deck = corner_deck(os.path.join(BENCHES, "slicer.sp"), header, netlist, params)
    return simulate(work, name, deck, SLICER_FIGURES, tag="model.py")


def slicer_runs(folder, header, netlist):
    """The nominal slicer run over the whole step range, then each mismatch sample near the nominal trip. A sample
    whose trip lies outside that bracket, or whose run stopped on its timestep, is searched again over the whole
    range."""
    with open(header) as handle:
        header_text = handle.read()
    nominal_folder = os.path.join(folder, "slicer")
    os.makedirs(nominal_folder, exist_ok=True)
    whole = {"step_min": 0, "step_max": SLICER_BOUND, "bisections": SLICER_BISECTIONS}
    nominal = slicer_run(nominal_folder, header, netlist, params=whole)
    bracket = sample_bracket(nominal["trip_ua"] * 1e-6)
    samples = []
    for seed in SLICER_SEEDS:
        work = os.path.join(folder, f"slicer_seed_{seed}")
        os.makedirs(work, exist_ok=True)
        sample_header = os.path.join(work, "header_mismatch.spice")
        with open(sample_header, "w") as handle:
            handle.write(mismatch_header(header_text, seed))
        try:
            samples.append(slicer_run(work, sample_header, netlist, params=bracket or whole))
        except MeasureError as error:
            if bracket is None or not SEARCH_AGAIN.search(str(error)):
                raise
            print(f"model.py: seed {seed}: {error}; searching the whole range", file=sys.stderr)
            samples.append(slicer_run(work, sample_header, netlist, name="slicer_whole", params=whole))
    return nominal, samples


def hold_edge_step(folder, header, netlist, mode):
    work = os.path.join(folder, f"hold_edge_{MODES[mode]}")
    os.makedirs(work, exist_ok=True)
    deck = corner_deck(os.path.join(BENCHES, "hold_edge.sp"), header, netlist, {"rx_mode": mode})
    return simulate(work, "hold_edge", deck, ("hold_step_mv", "vdet_step_mv"), tag="model.py")


def main():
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
        })

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
