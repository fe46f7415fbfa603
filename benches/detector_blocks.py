import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from post import MeasureError, read_table  # noqa: E402
from spice_run import corner_deck, simulate  # noqa: E402
from bugwake_model import Stage, band_noise  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODES = {1: "lp", 2: "boost"}
STAGE_FIGURES = ("drive_lock", "ic0", "ib0", "vdet0", "vb0", "vfeed0", "base_gain", "base_noise")
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
PROCESS_SECTION = re.compile(r"(?i)^(\.lib\s+(\S+)\s+)(\w+?)(_mismatch)?\s*$")


# PROCESS SECTIONS
# A corner's header carries the process sections without mismatch, and a sample's header the same sections with
# mismatch and its seed. The model's block simulations always run on the nominal sections, because the model
# never knows a die's mismatch.
def process_header(text, seed=None):
    """The header with every process section switched to its mismatch form and the seed (seed given), or back to
    its nominal form with no seed (seed None)."""
    suffix = "" if seed is None else "_mismatch"
    lines = []
    switched = 0
    for line in text.splitlines():
        match = PROCESS_SECTION.match(line)
        if match and os.path.basename(match[2]) in MISMATCH_LIBRARIES:
            line = f"{match[1]}{match[3]}{suffix}"
            switched += 1
        elif re.match(r"(?i)^\.option\s+seed\s*=", line):
            continue
        lines.append(line)
    if switched != len(MISMATCH_LIBRARIES):
        raise MeasureError(f"the header has {switched} of the {len(MISMATCH_LIBRARIES)} process sections")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    return process_header(text, seed)


def nominal_header(text):
    return process_header(text)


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


def bias_table(sweep):
    """Held base bias against collector current from the stage deck's DC sweep, up to where the follower stops
    raising the bias as the collector saturates."""
    volts = np.asarray(sweep["vfeed_sweep"], dtype=float)
    amps = np.asarray(sweep["ic_sweep"], dtype=float)
    flat = np.nonzero(np.diff(volts) <= 0)[0]
    end = int(flat[0]) + 1 if len(flat) else len(volts)
    if end < 10 or np.any(amps[:end] <= 0):
        raise MeasureError("the held bias does not rise with the hold drive at positive currents")
    return volts[:end], amps[:end]


# RUNS
def stage_parameters(folder, header, netlist, mode, supply):
    """Runs the stage deck of one mode in its own folder and reads it."""
    work = os.path.join(folder, f"stage_{MODES[mode]}")
    os.makedirs(work, exist_ok=True)
    deck = corner_deck(os.path.join(BENCHES, "model_stage.sp"), header, netlist, {"rx_mode": mode})
    figures = simulate(work, "model_stage", deck, STAGE_FIGURES, tag="model_stage")
    return read_stage(work, figures, supply)


def read_stage(work, figures, supply):
    """The stage, the baseband transimpedance, the noise band's lower end, the baseband noise and the held-bias
    table of one run."""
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
    return {"stage": stage, "figures": figures, "transimpedance": transimpedance, "f_low": f_low,
            "baseband_noise": baseband_noise, "bias_table": bias_table(sweep)}
