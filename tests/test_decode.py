import os
import stat
import sys
import textwrap

import numpy as np
import pytest
from scipy.special import i0

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decode  # noqa: E402
import post  # noqa: E402
import spice_run  # noqa: E402

VDD = 1.2
TEMP = -20.0
T_HOLD = 25e-6
T_PATTERN = 26e-6

# STAGE OF THE FAKE STAGE DECK
# An ideal exponential with no feed drop and no ceiling within reach: 20 uA at 0.8 V and 26 mV a neper. A base
# gain of 1.3 puts 26 mV at the base at -30 dBm, so the model's change is 20 uA (I0(1) - 1) = 5.32 uA.
IC0 = 20e-6
VB0 = 0.80
SLOPE = 0.026
BASE_GAIN = 1.3
DIC_MODEL = IC0 * (i0(1.0) - 1)

# PROCEDURE OF THE FAKE PATTERN RUN
# The held bias reads 19.5 uA from the table, and the 0.5 uA pedestal makes it 20 uA. The baseline recovers at
# 5 mV/us through the step of 20 mV, which a 50 nA injection makes 400 kOhm.
PEDESTAL = 0.5e-6
V_BIAS = VB0 + SLOPE * np.log(19.5 / 20)
T_SELECT, T_RELEASE, T_STEP, T_LAST = 38.5e-6, 40.5e-6, 44.5e-6, 46e-6
DV_STEP = 20e-3
DRIFT = 5e3
TEST_STEP = 50e-9

# Stands in for ngspice: answers each deck by its file name, as FAKE_CASE says, and records every deck it ran.
FAKE_NGSPICE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, shutil, sys
    deck = sys.argv[-1]
    name = os.path.basename(deck)[:-3]
    text = open(deck).read()
    case = os.environ.get("FAKE_CASE", "clean")
    answers = os.environ["FAKE_ANSWERS"]
    shutil.copy(deck, os.path.join(os.environ["FAKE_RECORD"], name + ".sp"))
    dic = {"negative": "-0.4", "garbled": "1.2.3"}.get(case, os.environ.get("FAKE_DIC", "2.66"))
    if case == "error" and name != "model_stage":
        print("Error: no such vector ic")
    elif case == "timestep":
        print("doAnalyses: TRAN:  Timestep too small; time = 3.3e-07")
    elif case == "crash":
        sys.exit(3)
    elif case == "stage_error" and name == "model_stage":
        print("Error: no such vector ic0")
    if case != "silent" and name in ("decode_rf", "decode_sample"):
        print(f"ic_idle_ua = 22.3\\ndic_ua = {dic}\\npoints_per_cycle = 17.5")
    if name == "model_stage":
        print(open(os.path.join(answers, "stage.log")).read())
        for table in ("model_sweep.txt", "model_impedance.txt", "model_noise.txt"):
            shutil.copy(os.path.join(answers, table), table)
    if name in ("decode", "decode_sample") and case != "no_dout":
        shutil.copy(os.path.join(answers, "dout.txt"), "decode_dout.txt")
        with open("decode_times.txt", "w") as handle:
            handle.write("t_hold 25e-6\\nt_pattern 26e-6\\n")
        if ".param procedure=1" in text.splitlines():
            if case != "no_atest":
                shutil.copy(os.path.join(answers, "atest.txt"), "decode_atest.txt")
            shutil.copy(os.path.join(answers, "procedure.txt"), "decode_procedure.txt")
    """)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def write_dout(path, bits):
    time = np.arange(0.0, 33e-6, 5e-9)
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = T_PATTERN + index * post.BIT + 300e-9
        level = np.where((time >= start) & (time < start + post.BIT), int(bit), level)
    write_table(path, {"time": time, "v(dout)": level * VDD})


# atest leaves the held bias 20 ns after atest_sel falls, as the buffer follows the switch.
def atest_wave(time):
    baseline = 0.6 + DRIFT * (time - T_STEP)
    step = np.where(time > T_STEP, DV_STEP * (1 - np.exp(-(time - T_STEP) / 0.1e-6)), 0.0)
    selected = (time >= T_SELECT) & (time < T_RELEASE + 20e-9)
    return np.where(selected, V_BIAS, baseline + step)


def write_stage(folder):
    (folder / "stage.log").write_text(
        f"drive_lock = 0.3\nic0 = {IC0}\nib0 = 1e-12\nvdet0 = 0.9\nvb0 = {VB0}\nvfeed0 = {VB0}\n"
        f"base_gain = {BASE_GAIN}\nbase_noise = 1e-9\n")
    vb = np.linspace(0.70, 0.95, 251)
    ic = IC0 * np.exp((vb - VB0) / SLOPE)
    write_table(folder / "model_sweep.txt", {"v-sweep": vb, "ic_sweep": ic, "vdet_sweep": VDD - 15e3 * ic,
                                             "vb_sweep": vb, "vfeed_sweep": vb})
    freq = np.geomspace(1e3, 1e9, 121)
    z_vdet = np.abs(15e3 / (1 + 2j * np.pi * freq * 15e3 * 1e-12))
    z_baseband = np.abs(760e3 * (1j * freq / 7e3) / (1 + 1j * freq / 7e3) / (1 + 1j * freq / 3e6))
    write_table(folder / "model_impedance.txt", {"frequency": freq, "z_vdet": z_vdet, "z_baseband": z_baseband})
    write_table(folder / "model_noise.txt", {"frequency": freq, "inoise_spectrum": 5e-12 * np.ones_like(freq),
                                             "onoise_spectrum": 4e-6 * np.ones_like(freq)})


@pytest.fixture
def run(tmp_path, monkeypatch):
    tools, answers = tmp_path / "tools", tmp_path / "answers"
    tools.mkdir()
    answers.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    folder, record = tmp_path / "run", tmp_path / "record"
    folder.mkdir()
    record.mkdir()
    libraries = [f".lib /kit/{name}.lib {section}_mismatch" for name, section in (
        ("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"),
        ("cornerHBT", "hbt_typ"))]
    (folder / "header.spice").write_text("\n".join(libraries + [".option seed=3", ".temp -20", ".param vdd=1.2",
                                                                ".param pin_dbm=-30.0", ".param rx_mode=1.0"]) + "\n")
    (folder / "cells.spice").write_text("* cells\n")
    write_dout(answers / "dout.txt", "1011")
    write_stage(answers)
    time = np.arange(30e-6, T_LAST + 1e-12, 5e-9)
    write_table(answers / "atest.txt", {"time": time, "v(atest)": atest_wave(time)})
    (answers / "procedure.txt").write_text(
        f"t_select {T_SELECT}\nt_release {T_RELEASE}\nt_step {T_STEP}\nt_last {T_LAST}\npedestal {PEDESTAL}\n"
        f"test_step {TEST_STEP}\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_RECORD", str(record))
    monkeypatch.setenv("FAKE_ANSWERS", str(answers))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMP))
    monkeypatch.setenv("SIGNOFF_RX_MODE", "1.0")
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-30.0")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    return tmp_path


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def deck_lines(run, name):
    return set((run / "record" / f"{name}.sp").read_text().splitlines())


def predicted_a_per_w():
    thermal = 1.380649e-23 * (TEMP + 273.15) / 1.602176634e-19
    return IC0 * (BASE_GAIN * 0.02 / thermal) ** 2 / 4 / 1e-6


# CORNER RUNS
def test_corner_run_at_the_procedure_point(run, capsys):
    decode.main()
    figures = printed(capsys)
    assert sorted(os.listdir(run / "record")) == ["decode.sp", "decode_rf.sp", "model_stage.sp"]
    assert {".param cold=1", ".param procedure=1", ".param step=2.660000e-06"} <= deck_lines(run, "decode")
    assert ".param tr_tol=0.3" in deck_lines(run, "decode_rf")
    assert ".param rx_mode=1" in deck_lines(run, "model_stage")
    assert figures["errors"] == 0
    assert figures["dic_model_ua"] == pytest.approx(DIC_MODEL * 1e6, rel=1e-4)
    # 2.66 uA against the model's 5.32 is half, 6.02 dB.
    assert figures["dic_error_db"] == pytest.approx(20 * np.log10(DIC_MODEL / 2.66e-6), abs=1e-3)
    assert figures["held_bias_mv"] == pytest.approx(V_BIAS * 1e3, abs=1e-3)
    assert figures["rf_a_per_w"] == pytest.approx(2.66)
    assert figures["predicted_a_per_w"] == pytest.approx(predicted_a_per_w(), rel=1e-4)
    assert figures["responsivity_error_db"] == pytest.approx(
        abs(20 * np.log10(predicted_a_per_w() / 2.66)), abs=1e-3)
    assert figures["transimpedance_kohm"] == pytest.approx(400, rel=1e-3)


def test_responsivity_error_either_way(run, monkeypatch, capsys):
    errors = []
    for dic in (predicted_a_per_w() * 2, predicted_a_per_w() / 2):
        monkeypatch.setenv("FAKE_DIC", f"{dic:.8g}")
        decode.main()
        errors.append(printed(capsys)["responsivity_error_db"])
    assert errors == pytest.approx([6.0206, 6.0206], abs=1e-3)


@pytest.mark.parametrize("mode, pin, tolerance", [(2, -30.0, "3.0"), (2, -50.0, "0.1"), (2, -15.0, "7.0")])
def test_other_points_leave_the_procedure_out(run, monkeypatch, capsys, mode, pin, tolerance):
    monkeypatch.setenv("SIGNOFF_RX_MODE", f"{mode}.0")
    monkeypatch.setenv("SIGNOFF_PIN_DBM", str(pin))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    decode.main()
    figures = printed(capsys)
    assert set(figures) == {"ic_idle_ua", "dic_ua", "points_per_cycle", "dic_model_ua", "dic_error_db", "errors"}
    assert {".param cold=0", ".param procedure=0"} <= deck_lines(run, "decode")
    assert f".param tr_tol={tolerance}" in deck_lines(run, "decode_rf")
    assert ".param rx_mode=2" in deck_lines(run, "model_stage")


def test_wrong_pattern_counts_errors(run, capsys):
    write_dout(run / "answers" / "dout.txt", "0100")
    decode.main()
    assert printed(capsys)["errors"] == 4


# MISMATCH SAMPLES
def test_sample_keeps_every_run_in_one_deck(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    decode.main()
    figures = printed(capsys)
    assert sorted(os.listdir(run / "record")) == ["decode_sample.sp", "model_stage.sp"]
    assert {".param cold=1", ".param procedure=1", ".param tr_tol=0.3"} <= deck_lines(run, "decode_sample")
    assert figures["errors"] == 0
    assert figures["transimpedance_kohm"] == pytest.approx(400, rel=1e-3)


@pytest.mark.parametrize("mode, pin, tolerance", [(1, -30.0, "0.3"), (2, -50.0, "0.3")])
def test_sample_carrier_setting(run, monkeypatch, mode, pin, tolerance):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setenv("SIGNOFF_RX_MODE", f"{mode}.0")
    monkeypatch.setenv("SIGNOFF_PIN_DBM", str(pin))
    decode.main()
    assert f".param tr_tol={tolerance}" in deck_lines(run, "decode_sample")


def test_sample_stage_deck_runs_on_the_nominal_sections(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    decode.main()
    stage = (run / "record" / "model_stage.sp").read_text()
    nominal = run / "run" / "header_nominal.spice"
    assert f'.include "{nominal}"' in stage
    assert "_mismatch" not in nominal.read_text() and ".option seed" not in nominal.read_text()
    assert f'.include "{run / "run" / "header.spice"}"' in (run / "record" / "decode_sample.sp").read_text()


# FAILURES
@pytest.mark.parametrize("case", ["error", "timestep", "crash", "silent", "garbled", "no_dout", "stage_error",
                                  "no_atest"])
@pytest.mark.parametrize("seed", ["", "3"])
def test_bad_run_fails(run, monkeypatch, case, seed):
    monkeypatch.setenv("FAKE_CASE", case)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(post.MeasureError):
        decode.main()


def test_falling_current_is_not_injected(run, monkeypatch):
    monkeypatch.setenv("FAKE_CASE", "negative")
    with pytest.raises(post.MeasureError):
        decode.main()
    assert os.listdir(run / "record") == ["decode_rf.sp"]


@pytest.mark.parametrize("garble", ["atest.txt", "procedure.txt"])
def test_garbled_procedure_fails(run, garble):
    path = run / "answers" / garble
    path.write_text(path.read_text().replace("e-05", "e-05x", 1))
    with pytest.raises(post.MeasureError):
        decode.main()


def test_procedure_without_its_times_fails(run):
    path = run / "answers" / "procedure.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("t_step")))
    with pytest.raises(post.MeasureError):
        decode.main()


def test_point_without_a_carrier_setting_fails(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-40.0")
    with pytest.raises(post.MeasureError):
        decode.main()
    assert not os.listdir(run / "record")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_TEMP", "SIGNOFF_RX_MODE", "SIGNOFF_PIN_DBM"])
def test_missing_setting_fails(run, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(post.MeasureError):
        decode.main()


# DECK AND LOG
def test_corner_deck_sets_the_corner_last(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title line\n.include circuits/lna_chain.sp\n.param rx_mode=1 step=0\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.param vdd=1.08\n.param rx_mode=2.0\n")
    lines = spice_run.corner_deck(str(source), str(header), "cells.spice", {"step": 2e-6}).splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f'.include "{header}"'
    assert lines[2] == f'.include "{os.path.abspath("cells.spice")}"'
    assert lines[3] == f".include {os.path.join(spice_run.ROOT, 'circuits/lna_chain.sp')}"
    assert lines.index(".param rx_mode=2.0") > lines.index(".param rx_mode=1 step=0")
    assert lines.index(".param step=2e-06") > lines.index(".param rx_mode=2.0")
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_log_gives_the_last_value():
    text = "dic_ua = 3.1\nNo. of Data Rows : 20\ndic_ua = 4.2\n"
    assert spice_run.check_log(text, ["dic_ua"]) == {"dic_ua": 4.2}


@pytest.mark.parametrize("text", [
    "dic_ua = 4.2\nError: measure ic_burst : out of interval\n",
    "meas tran ic_idle avg ic from=1e-6 to=2e-6 failed!\ndic_ua = 4.2\n",
    "ic_idle = failed\ndic_ua = 4.2\n",
    "dic_ua = 4.2\nsimulation(s) aborted\n",
    "Warning : voltage source xnets.vtrk has non-increasing PWL time points.\ndic_ua = 4.2\n",
    "dic_ua = nope\n",
    "points_per_cycle = 17.5\n",
])
def test_bad_log_fails(text):
    with pytest.raises(post.MeasureError):
        spice_run.check_log(text, ["dic_ua"])
