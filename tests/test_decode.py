import os
import stat
import sys
import textwrap

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decode  # noqa: E402
import post  # noqa: E402
import spice_run  # noqa: E402

VDD = 1.2
T_HOLD = 25e-6
T_PATTERN = 26e-6

# Stands in for ngspice: answers each deck by its file name, as FAKE_CASE says, and records every deck it ran.
FAKE_NGSPICE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, shutil, sys
    deck = sys.argv[-1]
    name = os.path.basename(deck)[:-3]
    case = os.environ.get("FAKE_CASE", "clean")
    shutil.copy(deck, os.path.join(os.environ["FAKE_RECORD"], name + ".sp"))
    carrier = "ic_idle_ua = 22.3\\ndic_ua = {dic}\\npoints_per_cycle = 17.5\\n"
    dic = {"negative": "-0.4", "garbled": "1.2.3"}.get(case, "11.46")
    if case == "error":
        print("Error: no such vector ic")
    elif case == "timestep":
        print("doAnalyses: TRAN:  Timestep too small; time = 3.3e-07")
    elif case == "crash":
        sys.exit(3)
    elif case != "silent" and (name == "decode_rf" or ".param burst_run=0" not in open(deck).read()):
        print(carrier.format(dic=dic))
    if name == "decode" and case != "no_dout":
        shutil.copy(os.environ["FAKE_DOUT"], "decode_dout.txt")
        with open("decode_times.txt", "w") as handle:
            handle.write("t_hold 25e-6\\nt_pattern 26e-6\\n")
    """)


def write_dout(path, bits):
    time = np.arange(0.0, 33e-6, 5e-9)
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = T_PATTERN + index * post.BIT + 300e-9
        level = np.where((time >= start) & (time < start + post.BIT), int(bit), level)
    with open(path, "w") as handle:
        handle.write(" time v(dout)\n")
        for when, value in zip(time, level * VDD):
            handle.write(f" {when:.8e} {value:.8e}\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    folder, record = tmp_path / "run", tmp_path / "record"
    folder.mkdir()
    record.mkdir()
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.2\n.param pin_dbm=-30.0\n.param rx_mode=1.0\n")
    (folder / "cells.spice").write_text("* cells\n")
    write_dout(tmp_path / "dout.txt", "1011")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_RECORD", str(record))
    monkeypatch.setenv("FAKE_DOUT", str(tmp_path / "dout.txt"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    return tmp_path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())


# RUNS
def test_corner_run_injects_the_measured_change(run, capsys):
    decode.main()
    figures = printed(capsys)
    assert figures == {"ic_idle_ua": "22.3", "dic_ua": "11.46", "points_per_cycle": "17.5", "errors": "0"}
    assert sorted(os.listdir(run / "record")) == ["decode.sp", "decode_rf.sp"]
    pattern = (run / "record" / "decode.sp").read_text()
    assert {".param cold=1", ".param burst_run=0", ".param step=1.146000e-05"} <= set(pattern.splitlines())


def test_sample_keeps_both_halves_in_one_deck(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    decode.main()
    assert printed(capsys)["errors"] == "0"
    assert os.listdir(run / "record") == ["decode.sp"]
    sample = (run / "record" / "decode.sp").read_text().splitlines()
    assert ".param burst_run=0" not in sample and ".param cold=1" in sample


def test_warm_run_is_not_cold(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    decode.main()
    assert ".param cold=0" in (run / "record" / "decode.sp").read_text().splitlines()


def test_wrong_pattern_counts_errors(run, capsys):
    write_dout(run / "dout.txt", "0100")
    decode.main()
    assert printed(capsys)["errors"] == "4"


# FAILURES
@pytest.mark.parametrize("case", ["error", "timestep", "crash", "silent", "garbled", "no_dout"])
def test_bad_run_fails(run, monkeypatch, case):
    monkeypatch.setenv("FAKE_CASE", case)
    with pytest.raises(post.MeasureError):
        decode.main()


def test_falling_current_is_not_injected(run, monkeypatch):
    monkeypatch.setenv("FAKE_CASE", "negative")
    with pytest.raises(post.MeasureError):
        decode.main()
    assert os.listdir(run / "record") == ["decode_rf.sp"]


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_TEMP"])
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
