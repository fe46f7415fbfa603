import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from detector_blocks import (  # noqa: E402
    bias_table,
    corner_below,
    lock_slope,
    mismatch_header,
    nominal_header,
    vdet_capacitance,
)
from model import SEARCH_AGAIN, hold_edge_current, sample_bracket, slicer_threshold  # noqa: E402
from post import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
MODELS = "/kit/models"
HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.option seed=1
.temp -20
"""


# MISMATCH HEADER
def test_mismatch_header_switches_every_process_section():
    text = mismatch_header(HEADER, 3)
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_wcs_mismatch" in text
    assert f".lib {MODELS}/cornerDIO.lib dio_ss\n" in text
    assert text.count("_mismatch") == 5
    assert text.count(".option seed") == 1
    assert text.rstrip().endswith(".option seed=3")


def test_mismatch_header_keeps_a_mismatch_header_as_it_is():
    text = mismatch_header(mismatch_header(HEADER, 2), 4)
    assert text.count("_mismatch") == 5
    assert "mismatch_mismatch" not in text


def test_header_without_process_sections_fails():
    with pytest.raises(MeasureError):
        mismatch_header("* tt\n.temp 27\n", 1)
    with pytest.raises(MeasureError):
        nominal_header("* tt\n.temp 27\n")


def test_nominal_header_undoes_the_mismatch_header():
    text = nominal_header(mismatch_header(HEADER, 3))
    assert "_mismatch" not in text
    assert ".option seed" not in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_wcs\n" in text
    assert f".lib {MODELS}/cornerDIO.lib dio_ss\n" in text
    assert nominal_header(HEADER) == text


# HELD-BIAS TABLE
def sweep_case(top=20):
    drive = np.linspace(0.30, 0.60, 31)
    volts = np.minimum(drive, drive[top])
    return {"vfeed_sweep": volts + 0.35, "ic_sweep": 20e-6 * np.exp((volts - 0.35) / 0.026)}


def test_bias_table_pairs_the_held_bias_with_the_current_up_to_saturation():
    volts, amps = bias_table(sweep_case(top=20))
    assert len(volts) == 21
    assert volts[0] == pytest.approx(0.65)
    assert volts[-1] == pytest.approx(0.85)
    assert amps[5] == pytest.approx(20e-6)


def test_bias_table_falling_or_dead_fails():
    with pytest.raises(MeasureError):
        bias_table(sweep_case(top=3))
    dead = sweep_case()
    dead["ic_sweep"][2] = 0.0
    with pytest.raises(MeasureError):
        bias_table(dead)


# SLICER
def test_slicer_offset_is_the_largest_rise_in_any_order():
    assert slicer_threshold(0.10, [0.08, 0.13, 0.11]) == pytest.approx((0.10, 0.03))
    assert slicer_threshold(0.10, [0.11, 0.13, 0.08]) == pytest.approx((0.10, 0.03))


def test_slicer_samples_below_nominal_leave_no_offset():
    assert slicer_threshold(0.10, [0.08, 0.09]) == pytest.approx((0.10, 0.0))


def test_slicer_without_samples_fails():
    with pytest.raises(MeasureError):
        slicer_threshold(0.1, [])


# 90 steps of 1 uA / 1024 is 87.89 nA, so a sample is searched from 58 to 122 steps in six bisections.
def test_sample_bracket_sits_on_the_nominal_grid():
    grid = 1e-6 / 1024
    bracket = sample_bracket(90 * grid)
    assert float(bracket["step_min"]) == pytest.approx(58 * grid, rel=1e-9)
    assert float(bracket["step_max"]) == pytest.approx(122 * grid, rel=1e-9)
    assert bracket["bisections"] == 6
    assert sample_bracket(0.0878906e-6) == bracket


def test_sample_bracket_below_zero_searches_the_whole_range():
    assert sample_bracket(20 * 1e-6 / 1024) is None


def test_nominal_trip_off_the_grid_fails():
    with pytest.raises(MeasureError):
        sample_bracket(0.0883e-6)


def test_only_a_missed_bracket_or_a_stopped_run_is_searched_again():
    assert SEARCH_AGAIN.search("ngspice failed: error: a step of step_min tripped the slicer; see x.log")
    assert SEARCH_AGAIN.search("ngspice failed: error: a step of step_max did not trip the slicer; see x.log")
    assert SEARCH_AGAIN.search('ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 6.2e-06, timestep = '
                               '6.25e-20: trouble with node "iref"; see x.log')
    assert not SEARCH_AGAIN.search("ngspice failed: error: dout rose after the hold edge before any step")
    assert not SEARCH_AGAIN.search("ngspice printed no trip_ua; see x.log")


# LOCK SLOPE
def test_lock_slope_of_an_exponential():
    vb = np.linspace(0.70, 0.76, 61)
    ic = 20e-6 * np.exp((vb - 0.727) / 0.0268)
    assert lock_slope(vb, ic, 20e-6) == pytest.approx(0.0268, rel=1e-6)


def test_lock_slope_needs_points_and_a_rising_current():
    vb = np.linspace(0.70, 0.76, 61)
    with pytest.raises(MeasureError):
        lock_slope(vb, 1e-3 * np.ones(61), 20e-6)
    with pytest.raises(MeasureError):
        lock_slope(vb, 20e-6 * np.exp(-(vb - 0.727) / 0.0268), 20e-6)


# CORNERS
def test_vdet_capacitance_of_a_parallel_rc():
    freq = np.geomspace(1e3, 1e9, 121)
    impedance = np.abs(15e3 / (1 + 2j * np.pi * freq * 15e3 * 1.5e-12))
    assert vdet_capacitance(freq, impedance) == pytest.approx(1.5e-12, rel=0.01)


def test_low_corner_of_a_band_pass():
    freq = np.geomspace(1e2, 1e8, 121)
    high_pass = 1j * freq / 7e3 / (1 + 1j * freq / 7e3)
    low_pass = 1 / (1 + 1j * freq / 3e6)
    assert corner_below(freq, 760e3 * np.abs(high_pass * low_pass), "low") == pytest.approx(7e3, rel=0.02)
    assert corner_below(freq, 760e3 * np.abs(high_pass * low_pass), "high") == pytest.approx(3e6, rel=0.02)


def test_corner_outside_the_sweep_fails():
    freq = np.geomspace(1e3, 1e6, 31)
    with pytest.raises(MeasureError):
        vdet_capacitance(freq, 15e3 * np.ones(31))
    with pytest.raises(MeasureError):
        corner_below(freq, 15e3 * np.ones(31), "low")


# HOLD EDGE
def test_hold_edge_below_the_baseline_needs_more_current():
    assert hold_edge_current(-20.0, 760e3) == pytest.approx(20e-3 / 760e3)
    assert hold_edge_current(+20.0, 760e3) == 0.0
    with pytest.raises(MeasureError):
        hold_edge_current(-20.0, 0.0)


# BENCH
def test_bench_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


# SWEEP RECORDS
def test_sweep_points_cover_the_agreement_powers():
    from model_sweep import POINTS

    highs = {mode: [high for high, _ in points] for mode, points in POINTS.items()}
    lows = {mode: [low for _, low in points] for mode, points in POINTS.items()}
    assert -30 in highs[1] and -30 in highs[2]
    assert -50 in lows[2] + highs[2]
    assert set(lows[1]) == {None}
    assert None not in lows[2]


@pytest.mark.parametrize("mode, pin_low", [(1, -50), (2, None)])
def test_sweep_burst_with_the_wrong_number_of_powers_fails(tmp_path, mode, pin_low):
    from model_sweep import bursts

    with pytest.raises(MeasureError):
        bursts(str(tmp_path), "header.spice", "cells.spice", mode, 0.3, 32, -30, pin_low)


def test_sweep_comparison_pairs_each_transistor_point_with_the_model():
    from model_sweep import comparison

    rows = [("lp", -30.0, 15.0, "transistor"), ("lp", -30.0, 30.0, "model_at_point"),
            ("boost", -50.0, 1.5, "model_at_point"), ("boost", -50.0, 3.0, "transistor"),
            ("lp", -40.0, 9.0, "model")]
    table = comparison(rows)
    assert [(tag, p_dbm) for tag, p_dbm, *_ in table] == [("lp", -30.0), ("boost", -50.0)]
    assert [error for *_, error in table] == pytest.approx([6.0206, 6.0206], rel=1e-4)
    assert table[0][2:4] == (30.0, 15.0)


def test_sweep_csv_holds_the_curve_and_the_points(tmp_path):
    from model_sweep import write_csv

    path = tmp_path / "tt.csv"
    write_csv(path, [("lp", -30.0, 15.0, "transistor"), ("lp", -30.0, 16.0, "model_at_point"),
                     ("lp", -40.0, 1.6, "model")])
    assert path.read_text().splitlines() == ["mode,pin_dbm,dic_ua,source", "lp,-30,15,transistor", "lp,-40,1.6,model"]
