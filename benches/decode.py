#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from post import (  # noqa: E402
    MeasureError,
    decode_errors,
    drifting_step,
    read_table,
    read_times,
    responsivity,
    run_folder,
    vdd,
    window_mean,
)
from spice_run import corner_deck, signoff_inputs, simulate  # noqa: E402
from detector_blocks import nominal_header, stage_parameters  # noqa: E402
from bugwake_model import burst_change, change_error_db  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CARRIER_FIGURES = ("ic_idle_ua", "dic_ua", "points_per_cycle")
PROCEDURE_POINT = (1, -30.0)
PROCEDURE_TIMES = ("t_select", "t_release", "t_step", "t_last", "pedestal", "test_step")

# CARRIER SETTINGS
# trtol of the trapezoidal rule at reltol 1e-3 at each point. Where the model is compared, the change must move by
# less than 0.2 dB when the step is halved (make convergence), and the boosted -50 dBm change, which passes four
# tanks, converges slowest. The boosted -30 dBm change sits at the collector's ceiling, so trtol 3 (16 points a
# cycle) moves it by 0.13 dB when halved, as trtol 0.3 does at 40 points. The boosted -15 dBm change is compared
# with no model and runs at the default trtol, about 12 points a cycle, where it reads about 0.7 dB low. The decode
# cannot see that, because the injection passes no more than about 17 uA into R_sh at tt, at -30 dBm as at -15 dBm.
TR_TOL = {(1, -30.0): 0.3, (2, -30.0): 3.0, (2, -50.0): 0.1, (2, -15.0): 7.0}

# A boosted -50 dBm sample is compared with no model, only decoded, so it runs at trtol 0.3, about half the CPU of
# trtol 0.1. Its change read 0.17 dB below trtol 0.1 and about 0.5 dB below the extrapolated value at tt, so
# the injected step is smaller and the decode harder.
SAMPLE_TR_TOL = {**TR_TOL, (2, -50.0): 0.3}

# READING WINDOWS
# The held bias is read over the last READ before atest_sel falls. The baseline is fitted over QUIET before the
# step, which starts 2 us after atest_sel falls, once its kick has settled, and the step is read from SETTLE after
# the step to the end of the run.
READ = 0.5e-6
QUIET = 2e-6
SETTLE = 1e-6


def setting(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} is not set") from None


def positive_change(figures):
    if figures["dic_ua"] <= 0:
        raise MeasureError(f"the burst moved the detector current by {figures['dic_ua']:g} uA, so no step was injected")


# RUNS
def corner_run(folder, header, netlist, mode, options):
    """The burst on the analog level, then the pattern and the procedure on the whole circuit through the pins."""
    deck = corner_deck(os.path.join(BENCHES, "decode_rf.sp"), header, netlist, {"tr_tol": options["tr_tol"]})
    figures = simulate(folder, "decode_rf", deck, CARRIER_FIGURES, tag="decode.py")
    positive_change(figures)
    blocks = stage_parameters(folder, header, netlist, mode, vdd())
    deck = corner_deck(os.path.join(BENCHES, "decode.sp"), header, netlist,
                       {"cold": options["cold"], "procedure": options["procedure"],
                        "step": f"{figures['dic_ua'] * 1e-6:.6e}"})
    simulate(folder, "decode", deck, tag="decode.py")
    return figures, blocks


def sample_run(folder, header, netlist, mode, options):
    """Burst, pattern and procedure in one analog-level netlist, and the stage deck on the nominal sections."""
    deck = corner_deck(os.path.join(BENCHES, "decode_sample.sp"), header, netlist, options)
    figures = simulate(folder, "decode_sample", deck, CARRIER_FIGURES, tag="decode.py")
    positive_change(figures)
    with open(header) as handle:
        text = nominal_header(handle.read())
    nominal = os.path.join(folder, "header_nominal.spice")
    with open(nominal, "w") as handle:
        handle.write(text)
    return figures, stage_parameters(folder, nominal, netlist, mode, vdd())


# TESTER'S PROCEDURE
def procedure(folder, dic, pin_dbm, blocks, temp_c):
    table = read_table(os.path.join(folder, "decode_atest.txt"))
    times = read_times(os.path.join(folder, "decode_procedure.txt"))
    missing = [name for name in PROCEDURE_TIMES if name not in times]
    if missing:
        raise MeasureError(f"decode_procedure.txt gives no {', '.join(missing)}")
    if "v(atest)" not in table:
        raise MeasureError("decode_atest.txt has no v(atest)")
    time, atest = table["time"], table["v(atest)"]

    v_bias = window_mean(time, atest, times["t_release"] - READ, times["t_release"])
    dv_step = drifting_step(time, atest, times["t_step"] - QUIET, times["t_step"], times["t_step"] + SETTLE,
                            times["t_last"])
    measured, predicted, error = responsivity(dic, pin_dbm, v_bias, times["pedestal"],
                                              blocks["stage"].base_gain, blocks["bias_table"], temp_c)
    return {
        "held_bias_mv": v_bias * 1e3,
        "rf_a_per_w": measured,
        "predicted_a_per_w": predicted,
        "transimpedance_kohm": dv_step / times["test_step"] * 1e-3,
        "responsivity_error_db": error,
    }


def main():
    folder = run_folder()
    header, netlist = signoff_inputs()
    temp_c = setting("SIGNOFF_TEMP")
    mode = int(setting("SIGNOFF_RX_MODE"))
    pin_dbm = setting("SIGNOFF_PIN_DBM")
    with_procedure = (mode, pin_dbm) == PROCEDURE_POINT
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    tolerances = SAMPLE_TR_TOL if sample else TR_TOL
    if (mode, pin_dbm) not in tolerances:
        raise MeasureError(f"no carrier setting for rx_mode {mode} at {pin_dbm:g} dBm")
    options = {"cold": int(temp_c < 0), "procedure": int(with_procedure), "tr_tol": tolerances[(mode, pin_dbm)]}

    if sample:
        figures, blocks = sample_run(folder, header, netlist, mode, options)
    else:
        figures, blocks = corner_run(folder, header, netlist, mode, options)

    dic = figures["dic_ua"] * 1e-6
    dic_model = burst_change(blocks["stage"], pin_dbm)
    figures["dic_model_ua"] = dic_model * 1e6
    figures["dic_error_db"] = change_error_db(dic_model, dic)
    table = read_table(os.path.join(folder, "decode_dout.txt"))
    times = read_times(os.path.join(folder, "decode_times.txt"))
    figures["errors"] = decode_errors(table["time"], table["v(dout)"], vdd(), times["t_hold"], times["t_pattern"])
    if with_procedure:
        figures.update(procedure(folder, dic, pin_dbm, blocks, temp_c))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"decode.py: {error}", file=sys.stderr)
        sys.exit(1)
