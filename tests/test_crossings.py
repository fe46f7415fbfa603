import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_rows_and_their_status():
    rows, broken = crossings.parse((CASES / "crossings_sim_output.txt").read_text())
    assert [row["row"] for row in rows] == ["atest_stability", "atest_gain"]
    assert rows[0]["status"] == "met on the schematic"
    assert rows[1]["status"] == "missed on the schematic"
    assert rows[1]["detail"].startswith("19.701 dB")
    assert broken == []


def test_broken_run_is_reported():
    output = ("hold ss_hot_low rx_mode=1 temp=85: ngspice: Error: timestep too small; see run.log\n"
              "Not a sign-off. Schematic of det_core; runs in build\n")
    rows, broken = crossings.parse(output)
    assert rows == []
    assert len(broken) == 1 and "timestep too small" in broken[0]


def test_two_broken_runs_of_several():
    output = "startup ff_cold_high: 2 of 2 runs failed: ngspice: Error: no convergence; see run.log\n"
    assert len(crossings.parse(output)[1]) == 1


@pytest.mark.parametrize("output", ["", "signoff: there is no bench lnax\n", "garbled \x00 text"])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(ValueError):
        crossings.parse(output)
