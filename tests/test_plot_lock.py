import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plot_lock  # noqa: E402
from post import MeasureError  # noqa: E402


def deck_vectors():
    """The vectors that the startup deck writes to startup_ic.txt."""
    with open(os.path.join(ROOT, "benches", "startup.sp")) as handle:
        match = re.search(r"^wrdata startup_ic\.txt (.+)$", handle.read(), re.M)
    assert match, "the startup deck writes no startup_ic.txt"
    return match.group(1).split()


def write_ramp(path, tau, final=20e-6, names=None):
    """A current that settles exponentially, so it enters the 2% band at tau ln 50."""
    time = np.linspace(0.0, 45e-6, 9001)
    current = final * (1 - np.exp(-time / tau))
    names = names or deck_vectors()
    np.savetxt(path, np.column_stack([time] + [current] * len(names)), header=" ".join(["time"] + names),
               comments="")
    return str(path)


def test_lock_times_of_both_modes(tmp_path):
    runs = {"low-power": write_ramp(tmp_path / "lp.txt", 2e-6), "boosted": write_ramp(tmp_path / "boost.txt", 3e-6)}
    target = tmp_path / "loop_lock.png"
    locks = plot_lock.main(runs, str(target), "test run")
    assert locks["low-power"] == pytest.approx(2e-6 * math.log(50), abs=10e-9)
    assert locks["boosted"] == pytest.approx(3e-6 * math.log(50), abs=10e-9)
    assert target.stat().st_size > 1000


def test_band_sits_on_each_final_value(tmp_path):
    runs = {"low-power": write_ramp(tmp_path / "lp.txt", 2e-6, 20e-6),
            "boosted": write_ramp(tmp_path / "boost.txt", 2e-6, 10e-6)}
    figure, _ = plot_lock.draw(runs, "test run")
    for axis, final in zip(figure.axes, (20.0, 10.0)):
        band = axis.patches[0].get_bbox()
        assert band.y0 == pytest.approx(0.98 * final, rel=1e-6)
        assert band.y1 == pytest.approx(1.02 * final, rel=1e-6)
        assert axis.lines[0].get_ydata()[-1] == pytest.approx(final, rel=1e-6)


def test_a_missing_vector_fails(tmp_path):
    runs = {"low-power": write_ramp(tmp_path / "lp.txt", 2e-6, names=["ic_other"]),
            "boosted": write_ramp(tmp_path / "boost.txt", 3e-6)}
    with pytest.raises(MeasureError, match="no vector"):
        plot_lock.main(runs, str(tmp_path / "loop_lock.png"), "test run")


def test_a_garbled_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "lp.txt"
    write_ramp(garbled, 2e-6)
    lines = garbled.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "e-e-", 1)
    garbled.write_text("\n".join(lines) + "\n")
    boosted = write_ramp(tmp_path / "boost.txt", 3e-6)
    target = tmp_path / "loop_lock.png"
    with pytest.raises(MeasureError, match="garbled"):
        plot_lock.main({"low-power": str(garbled), "boosted": boosted}, str(target), "test run")
    with pytest.raises(MeasureError, match="missing"):
        plot_lock.main({"low-power": str(tmp_path / "none.txt"), "boosted": boosted}, str(target), "test run")
    assert not target.exists()


def test_a_current_still_moving_at_the_end_fails(tmp_path):
    runs = {"low-power": write_ramp(tmp_path / "lp.txt", 25e-6), "boosted": write_ramp(tmp_path / "boost.txt", 3e-6)}
    with pytest.raises(MeasureError, match="settled"):
        plot_lock.main(runs, str(tmp_path / "loop_lock.png"), "test run")
