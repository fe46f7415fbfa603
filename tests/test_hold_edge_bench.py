import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spice_run import check_log  # noqa: E402
from post import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "hold_edge.sp"
FIGURES = ("hold_step_mv", "vdet_step_mv")

# The analog level is replaced by known waveforms. The slicer input settles before hold, then falls by 20 mV a
# microsecond along a 2 us ramp, and the two vdet nets step by different amounts, so a late or early reading,
# a lost sign or the wrong stage shows.
STUB = """\
.param vdd=1.2 vin_slope=-20m vdet1_step=0.5m vdet4_step=1.1m
.subckt analog_stub vss
vbbp vbbp vss pwl(0 0.75 {t_hold-5u} 0.75 {t_hold-1u} 0.7 {t_hold} 0.7 {t_hold+2u} {0.7+2*vin_slope})
vbbn vbbn vss 0.7
vdet1 vdet1 vss pwl(0 0.9 {t_hold} 0.9 {t_hold+100n} {0.9+vdet1_step})
vdet4 vdet4 vss pwl(0 0.8 {t_hold} 0.8 {t_hold+100n} {0.8+vdet4_step})
.ends analog_stub
xdut 0 analog_stub
"""


def deck_parts(deck):
    lines = deck.read_text().splitlines()
    params = [line for line in lines[1:] if line.lower().startswith((".param", ".csparam"))]
    start = next(number for number, line in enumerate(lines) if line.strip().lower() == ".control")
    end = next(number for number, line in enumerate(lines) if line.strip().lower() == ".endc")
    return lines[0], params, lines[start:end + 1]


def run_stub(tmp_path, overrides="", stub=STUB):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    title, params, control = deck_parts(DECK)
    deck = tmp_path / "stub.sp"
    deck.write_text("\n".join([title, *params, stub, overrides, *control, ".end", ""]))
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = check_log(log, FIGURES)
    assert done.returncode == 0, log[-2000:]
    return figures


def test_low_power_reads_stage_one(tmp_path):
    figures = run_stub(tmp_path)
    assert figures["hold_step_mv"] == pytest.approx(-20, abs=0.05)
    assert figures["vdet_step_mv"] == pytest.approx(0.5, abs=0.005)


def test_boosted_reads_stage_four(tmp_path):
    figures = run_stub(tmp_path, ".param rx_mode=2")
    assert figures["hold_step_mv"] == pytest.approx(-20, abs=0.05)
    assert figures["vdet_step_mv"] == pytest.approx(1.1, abs=0.005)


def test_sign_is_kept(tmp_path):
    figures = run_stub(tmp_path, ".param vin_slope=7m vdet1_step=-0.3m")
    assert figures["hold_step_mv"] == pytest.approx(7, abs=0.05)
    assert figures["vdet_step_mv"] == pytest.approx(-0.3, abs=0.005)


def test_missing_net_fails(tmp_path):
    stub = STUB.replace("vdet4 vdet4 vss", "vdet4 vdet_other vss")
    with pytest.raises((MeasureError, AssertionError)):
        run_stub(tmp_path, ".param rx_mode=2", stub)
