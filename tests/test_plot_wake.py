import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plot_wake  # noqa: E402


def deck_vectors():
    """The vectors that the wake deck writes to wake_plot.txt, in its order."""
    with open(os.path.join(ROOT, "benches", "wake.sp")) as handle:
        match = re.search(r"^wrdata wake_plot\.txt (.+)$", handle.read(), re.M)
    assert match, "the wake deck writes no wake_plot.txt"
    return match.group(1).split()


def write_plot_file(path, names):
    time = np.linspace(0.0, 30e-6, 400)
    data = np.column_stack([time] + [np.full_like(time, 0.5) for _ in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments="")


def test_plots_what_the_wake_deck_writes(tmp_path):
    source, target = tmp_path / "wake_plot.txt", tmp_path / "wake.png"
    write_plot_file(source, deck_vectors())
    plot_wake.main(str(source), str(target))
    assert target.stat().st_size > 1000


def test_a_missing_vector_fails(tmp_path):
    source, target = tmp_path / "wake_plot.txt", tmp_path / "wake.png"
    write_plot_file(source, [name for name in deck_vectors() if name != "v(dout)"])
    with pytest.raises(KeyError):
        plot_wake.main(str(source), str(target))
    assert not target.exists()
