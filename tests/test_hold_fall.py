import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import hold_fall  # noqa: E402
import post  # noqa: E402

VDD = 1.2
T_HOLD, T_CHANGE, T_TRACK, T_STOP = 2e-9, 3e-9, 4e-9, 6e-9
TIME = np.arange(0.0, T_STOP + 1e-13, 2e-12)


def logic(edges, start=0):
    """A level from (time, level) edges, each a 40 ps ramp centred on its time."""
    times, levels = [0.0], [float(start)]
    for when, value in edges:
        times += [when - 20e-12, when + 20e-12]
        levels += [levels[-1], float(value)]
    return np.interp(TIME, times, levels) * VDD


# EDGES
def test_crossings_are_interpolated_with_their_sense():
    level = logic([(4.5e-9, 1), (4.8e-9, 0)])
    found = hold_fall.crossings(TIME, level, VDD / 2, T_TRACK)
    assert [edge for _, edge in found] == [1, -1]
    assert found[0][0] == pytest.approx(4.5e-9, abs=1e-12)
    assert found[1][0] == pytest.approx(4.8e-9, abs=1e-12)


# PULSES
def test_known_pulse():
    trk = logic([(4.1e-9, 1), (4.66e-9, 0)])
    assert hold_fall.longest_pulse(TIME, trk, VDD / 2, T_CHANGE) == pytest.approx(560e-12, abs=2e-12)


def test_longer_of_two_pulses_in_either_order():
    first = logic([(4.1e-9, 1), (4.3e-9, 0), (4.6e-9, 1), (5.0e-9, 0)])
    second = logic([(4.1e-9, 1), (4.5e-9, 0), (4.8e-9, 1), (5.0e-9, 0)])
    assert hold_fall.longest_pulse(TIME, first, VDD / 2, T_CHANGE) == pytest.approx(400e-12, abs=2e-12)
    assert hold_fall.longest_pulse(TIME, second, VDD / 2, T_CHANGE) == pytest.approx(400e-12, abs=2e-12)


def test_rise_that_stays_high_is_no_pulse():
    trk = logic([(4.3e-9, 1)])
    assert hold_fall.longest_pulse(TIME, trk, VDD / 2, T_CHANGE) == 0


def test_runt_below_half_supply_is_no_pulse():
    trk = logic([(4.1e-9, 0.3), (4.6e-9, 0)])
    assert hold_fall.longest_pulse(TIME, trk, VDD / 2, T_CHANGE) == 0


def test_trk_high_in_hold_fails():
    trk = logic([(1e-9, 1), (4.5e-9, 0)])
    with pytest.raises(post.MeasureError, match="high"):
        hold_fall.longest_pulse(TIME, trk, VDD / 2, T_CHANGE)


# ORDER OF TRK AFTER DET1 OR DET4
def test_known_lag():
    detect = logic([(4.5e-9, 1)])
    trk = logic([(4.8e-9, 1)])
    assert hold_fall.rise_lag(TIME, trk, detect, VDD / 2, T_TRACK) == pytest.approx(300e-12, abs=2e-12)


def test_trk_ahead_of_det_gives_a_negative_lag():
    detect = logic([(4.8e-9, 1)])
    trk = logic([(4.1e-9, 1)])
    assert hold_fall.rise_lag(TIME, trk, detect, VDD / 2, T_TRACK) == pytest.approx(-700e-12, abs=2e-12)


def test_first_rise_of_trk_counts():
    detect = logic([(4.5e-9, 1)])
    trk = logic([(4.1e-9, 1), (4.2e-9, 0), (4.8e-9, 1)])
    assert hold_fall.rise_lag(TIME, trk, detect, VDD / 2, T_TRACK) == pytest.approx(-400e-12, abs=2e-12)


def test_missing_rises_fail():
    flat = logic([])
    with pytest.raises(post.MeasureError, match="det1 or det4"):
        hold_fall.rise_lag(TIME, logic([(4.8e-9, 1)]), flat, VDD / 2, T_TRACK)
    with pytest.raises(post.MeasureError, match="trk never rises"):
        hold_fall.rise_lag(TIME, flat, logic([(4.5e-9, 1)]), VDD / 2, T_TRACK)


# WHOLE RUN
WAKE = (1, 2)


def write_run(folder, trk_edges=None, detect_delay=0.5e-9, trk_delay=0.3e-9, skip=None):
    """Files as the deck writes them, for every pair of held and next mode, with edges to override."""
    (folder / "hold_fall_times.txt").write_text(f"t_hold {T_HOLD}\nt_change {T_CHANGE}\nt_track {T_TRACK}\n")
    for held in range(4):
        for following in range(4):
            if held == following or (held, following) == skip:
                continue
            det1 = logic([(T_TRACK + detect_delay, int(following == 1))], start=int(held == 1))
            det4 = logic([(T_TRACK + detect_delay, int(following == 2))], start=int(held == 2))
            edges = [(T_HOLD + 0.1e-9, 0)]
            if following in WAKE:
                edges.append((T_TRACK + detect_delay + trk_delay, 1))
            edges = (trk_edges or {}).get((held, following), edges)
            trk = logic(edges, start=int(held in WAKE))
            rows = np.column_stack([TIME, trk, det1, det4])
            text = "time v(trk) v(det1) v(det4)\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                                                    for row in rows)
            (folder / f"hold_fall_{held}{following}.txt").write_text(text + "\n")


def test_clean_run(tmp_path):
    write_run(tmp_path)
    pulse, lag = hold_fall.measure(str(tmp_path), VDD)
    assert pulse == 0
    assert lag == pytest.approx(300e-12, abs=2e-12)


@pytest.mark.parametrize("long_run, short_run, early_run", [((1, 3), (2, 0), (2, 1)), ((2, 0), (1, 3), (0, 1))])
def test_worst_case_is_taken_over_the_runs(tmp_path, long_run, short_run, early_run):
    write_run(tmp_path, trk_edges={long_run: [(T_HOLD + 0.1e-9, 0), (4.1e-9, 1), (4.66e-9, 0)],
                                   short_run: [(T_HOLD + 0.1e-9, 0), (4.1e-9, 1), (4.3e-9, 0)],
                                   early_run: [(T_HOLD + 0.1e-9, 0), (4.2e-9, 1)]})
    pulse, lag = hold_fall.measure(str(tmp_path), VDD)
    assert pulse == pytest.approx(560e-12, abs=2e-12)
    assert lag == pytest.approx(-300e-12, abs=2e-12)


def test_trk_left_in_the_wrong_state_fails(tmp_path):
    write_run(tmp_path, trk_edges={(1, 2): [(T_HOLD + 0.1e-9, 0)]})
    with pytest.raises(post.MeasureError, match="01 to 10"):
        hold_fall.measure(str(tmp_path), VDD)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, skip=(2, 3))
    with pytest.raises(post.MeasureError, match="hold_fall_23.txt is missing"):
        hold_fall.measure(str(tmp_path), VDD)


def test_garbled_or_incomplete_files_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "hold_fall_31.txt").write_text("time v(trk) v(det1) v(det4)\n0 0 0 x\n")
    with pytest.raises(post.MeasureError, match="garbled"):
        hold_fall.measure(str(tmp_path), VDD)
    write_run(tmp_path)
    (tmp_path / "hold_fall_times.txt").write_text(f"t_hold {T_HOLD}\nt_track {T_TRACK}\n")
    with pytest.raises(post.MeasureError, match="t_change"):
        hold_fall.measure(str(tmp_path), VDD)


def test_run_without_its_folder_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, os.path.join(BENCHES, "hold_fall.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "hold_fall_02.txt").write_text("time v(trk) v(det1)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(post.MeasureError, match="00 to 10: columns missing"):
        hold_fall.measure(str(tmp_path), VDD)
