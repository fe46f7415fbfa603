import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plot_decode  # noqa: E402
from post import MeasureError  # noqa: E402

T_HOLD = 25e-6
T_PATTERN = 26e-6
LEVELS = {"vdet1": 0.9, "vdet4": 0.7, "vbbp": 0.62, "vbbn": 0.60, "dout": 1.2}


def deck_vectors():
    """The vectors that the decode deck writes to decode_plot.txt, in its order."""
    with open(os.path.join(ROOT, "benches", "decode.sp")) as handle:
        match = re.search(r"^wrdata decode_plot\.txt (.+)$", handle.read(), re.M)
    assert match, "the decode deck writes no decode_plot.txt"
    return match.group(1).split()


def level(name):
    return next(value for node, value in LEVELS.items() if name.endswith(f".{node})") or name == f"v({node})")


def write_run(folder, names, stop=T_PATTERN + 6.5e-6):
    time = np.linspace(0.0, stop, 700)
    data = np.column_stack([time] + [np.full_like(time, level(name)) for name in names])
    np.savetxt(folder / "decode_plot.txt", data, header=" ".join(["time"] + names), comments="")
    (folder / "decode_times.txt").write_text(f"t_hold {T_HOLD}\nt_pattern {T_PATTERN}\n")
    return folder / "decode_plot.txt", folder / "decode_times.txt"


def test_plots_what_the_decode_deck_writes(tmp_path):
    plot_file, times_file = write_run(tmp_path, deck_vectors())
    target = tmp_path / "decode.png"
    plot_decode.main(str(plot_file), str(times_file), str(target), "low-power", "test run")
    assert target.stat().st_size > 1000


@pytest.mark.parametrize("mode, node", [("low-power", "vdet1"), ("boosted", "vdet4")])
def test_detecting_stage_baseband_sign_and_time_origin(tmp_path, mode, node):
    plot_file, times_file = write_run(tmp_path, deck_vectors())
    axes = plot_decode.draw(str(plot_file), str(times_file), mode, "test run").axes
    vdet, baseband, dout = (axis.lines[0] for axis in axes)
    assert axes[0].get_ylabel().startswith(node)
    assert np.allclose(vdet.get_ydata(), LEVELS[node])
    assert np.allclose(baseband.get_ydata(), 20.0)
    assert np.allclose(dout.get_ydata(), 1.2)
    time_us = vdet.get_xdata()
    assert -0.5 <= time_us[0] < -0.45
    assert time_us[-1] == pytest.approx(7.0, abs=0.05)


def test_window_stops_at_the_pattern_tail_before_the_procedure(tmp_path):
    plot_file, times_file = write_run(tmp_path, deck_vectors(), stop=T_PATTERN + 20e-6)
    time_us = plot_decode.draw(str(plot_file), str(times_file), "low-power", "test run").axes[0].lines[0].get_xdata()
    assert 6.9 < time_us[-1] <= 7.0


def test_a_missing_vector_fails(tmp_path):
    plot_file, times_file = write_run(tmp_path, [name for name in deck_vectors() if "vbbn" not in name])
    target = tmp_path / "decode.png"
    with pytest.raises(MeasureError, match="vbbn"):
        plot_decode.main(str(plot_file), str(times_file), str(target), "low-power", "test run")
    assert not target.exists()


def test_a_garbled_or_missing_file_fails(tmp_path):
    plot_file, times_file = write_run(tmp_path, deck_vectors())
    target = tmp_path / "decode.png"
    lines = plot_file.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    plot_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        plot_decode.main(str(plot_file), str(times_file), str(target), "low-power", "test run")
    with pytest.raises(MeasureError, match="missing"):
        plot_decode.main(str(tmp_path / "none.txt"), str(times_file), str(target), "low-power", "test run")
    assert not target.exists()


def test_a_run_that_ends_inside_the_pattern_fails(tmp_path):
    plot_file, times_file = write_run(tmp_path, deck_vectors(), stop=T_PATTERN + 3e-6)
    with pytest.raises(MeasureError, match="whole pattern"):
        plot_decode.draw(str(plot_file), str(times_file), "low-power", "test run")


def test_times_without_the_pattern_start_fail(tmp_path):
    plot_file, times_file = write_run(tmp_path, deck_vectors())
    times_file.write_text(f"t_hold {T_HOLD}\n")
    with pytest.raises(MeasureError, match="t_pattern"):
        plot_decode.draw(str(plot_file), str(times_file), "low-power", "test run")
