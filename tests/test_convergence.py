import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import convergence  # noqa: E402

LOG = """ic_idle             =  2.236518e-05 from=  5.000000e-09 to=  1.001384e-08
points_per_cycle = 17.5008
dic_ua = 11.4425
points_per_cycle_half = 35.2
dic_half_ua = 11.30
change_db = -0.109
"""


def test_figures_of_a_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    figures = convergence.read_figures(str(log))
    assert figures["dic_ua"] == pytest.approx(11.4425)
    assert figures["change_db"] == pytest.approx(-0.109)


@pytest.mark.parametrize("text", [LOG.replace("change_db = -0.109\n", ""), LOG.replace("11.30", "11.3.0")])
def test_incomplete_run_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_figures(str(log))


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        convergence.read_figures(str(tmp_path / "run.log"))


def test_table_row():
    figures = dict(points_per_cycle=17.5, dic_ua=11.44, points_per_cycle_half=35.2, dic_half_ua=11.30, change_db=-0.107)
    row = convergence.table([((2, -15, 1.0, False), figures)]).splitlines()[-1]
    assert row == ("| boosted | -15 dBm | trapezoidal, reltol 1e-3, trtol 1 | no | 17.5 | 11.44 | 35.2 | 11.3 "
                   "| -0.107 dB |")


def test_every_compared_decode_point_is_checked():
    compared = {(mode, pin) for mode, pin, _, checked in convergence.POINTS if checked}
    assert compared == {(1, -30), (2, -30), (2, -50)}
