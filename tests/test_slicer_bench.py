import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spice_run import check_log  # noqa: E402
from post import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "slicer.sp"
FIGURES = ("upper_trip_mv", "lower_trip_mv", "hysteresis_mv", "trip_ua")

# A Schmitt trigger with known trips stands in for the chain. The sweep and the detector current step reach the
# slicer input through known resistors, from transconductances of the deck's names that its control block alters.
STUB = """\
.param vdd=1.2 upper=60m lower=30m sweep_volts=0.3 ohms=0.5meg spurious=0
vsupply vdd 0 {vdd}
vramp ramp_shape 0 pwl(0 0 {t_step} 0 {t_step+t_ramp} 1 {t_step+3*t_ramp} -1)
vbit bit_shape 0 pwl(0 0 {t_step} 0 {t_step+edge} 1 {t_step+bit} 1 {t_step+bit+edge} 0)
gsweep_p 0 swept_p ramp_shape 0 {sweep*sweep_peak}
rswept_p swept_p 0 {sweep_volts/2/sweep_peak}
gsweep_n swept_n 0 ramp_shape 0 {sweep*sweep_peak}
rswept_n swept_n 0 {sweep_volts/2/sweep_peak}
gstep 0 stepped bit_shape 0 {step}
rstepped stepped 0 {ohms}
bvbbp vbbp 0 v=v(swept_p)+v(stepped)+{spurious}*v(bit_shape)
bvbbn vbbn 0 v=v(swept_n)
bthreshold threshold 0 v={lower}+({upper}-{lower})*0.5*(1-tanh((v(dout)-{vdd/2})/20m))
bdecide next 0 v={vdd}*0.5*(1+tanh((v(vbbp)-v(vbbn)-v(threshold))/10u))
rdelay next dout 1k
cdelay dout 0 1p
"""


def deck_parts():
    lines = DECK.read_text().splitlines()
    params = []
    for line in lines[1:]:
        if line.lower().startswith((".param", ".csparam")):
            params.append(line)
        elif line.startswith("+") and params and params[-1].lower().startswith(".param"):
            params.append(line)
    start = next(number for number, line in enumerate(lines) if line.strip().lower() == ".control")
    end = next(number for number, line in enumerate(lines) if line.strip().lower() == ".endc")
    return lines[0], params, lines[start:end + 1]


def run_stub(tmp_path, overrides=""):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    title, params, control = deck_parts()
    deck = tmp_path / "stub.sp"
    deck.write_text("\n".join([title, *params, STUB, overrides, *control, ".end", ""]))
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = check_log(log, FIGURES)
    assert done.returncode == 0, log[-2000:]
    return figures


# The sweep's 200 ns steps at about 4 mV/us place a sharp edge to within 0.5 mV.
def test_known_trips_and_step(tmp_path):
    figures = run_stub(tmp_path)
    assert figures["upper_trip_mv"] == pytest.approx(60, abs=0.5)
    assert figures["lower_trip_mv"] == pytest.approx(30, abs=0.5)
    assert figures["hysteresis_mv"] == pytest.approx(30, abs=0.8)
    # 60 mV over 0.5 MOhm, found from above to within one part in 1024 of the 1 uA bound
    assert 0.12 <= figures["trip_ua"] <= 0.12 + 1.1e-3


def test_offset_moves_the_trips_by_itself(tmp_path):
    figures = run_stub(tmp_path, ".param upper=75m lower=45m")
    assert figures["upper_trip_mv"] == pytest.approx(75, abs=0.5)
    assert figures["lower_trip_mv"] == pytest.approx(45, abs=0.5)
    assert figures["hysteresis_mv"] == pytest.approx(30, abs=0.8)
    assert 0.15 <= figures["trip_ua"] <= 0.15 + 1.1e-3


def test_unequal_trips_in_the_other_order(tmp_path):
    figures = run_stub(tmp_path, ".param upper=40m lower=-20m ohms=2meg")
    assert figures["upper_trip_mv"] == pytest.approx(40, abs=0.5)
    assert figures["lower_trip_mv"] == pytest.approx(-20, abs=0.5)
    assert figures["hysteresis_mv"] == pytest.approx(60, abs=0.8)
    assert 0.02 <= figures["trip_ua"] <= 0.02 + 1.1e-3


# A bracket of 64 steps of 0.977 nA about 0.12 uA, searched in six bisections, lands on the same grid.
def test_narrow_bracket_finds_the_same_trip(tmp_path):
    figures = run_stub(tmp_path, ".param step_min=0.0908203125u step_max=0.1533203125u bisections=6")
    assert 0.12 <= figures["trip_ua"] <= 0.12 + 1.1e-3


@pytest.mark.parametrize("overrides", [
    ".param ohms=40k",          # the bound does not trip
    ".param spurious=0.1",      # dout rises with no step
    ".param sweep_volts=20m",   # the sweep never reaches the upper trip
    ".param step_min=0.13u",    # the lower bound trips
    ".param step_max=0.11u",    # the upper bound does not trip
])
def test_failing_runs_fail(tmp_path, overrides):
    with pytest.raises((MeasureError, AssertionError)):
        run_stub(tmp_path, overrides)


# SHUNT COPIES
# The bench drives bb_amp from copies of det_core's shunt, replica and decoupling, which must stay det_core's.
COPIED = ["xrshunt1", "xrshunt2", "xcdecouple", "xcrep"] + [f"xrrep{unit}" for unit in range(1, 21)]


def line(path, name):
    with open(ROOT / path) as handle:
        found = [text for text in handle if text.split()[:1] == [name]]
    assert len(found) == 1, f"{path}: {len(found)} lines for {name}"
    return found[0].split(";")[0]


def params(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def test_slicer_bench_shunts_match_det_core():
    for name in COPIED:
        core, copy = line("circuits/det_core.sp", name), line("benches/slicer.sp", name)
        model = 3 if name.startswith("xc") else 4
        assert core.split()[model] == copy.split()[model], name
        assert params(core) == params(copy), name
