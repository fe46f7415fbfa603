import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ci_cpu  # noqa: E402


def make_run(root, config, bench, run, seconds=None, cpu_lines=None):
    """A run folder whose files span `seconds`, or whose command.log prints `cpu_lines`."""
    folder = root / config / "spec" / bench / run
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / "run.log"
    first.write_text("deck\n")
    last.write_text("log\n")
    if cpu_lines is not None:
        (folder / "command.log").write_text(cpu_lines)
    os.utime(first, (1000.0, 1000.0))
    os.utime(last, (1000.0 + (seconds or 0.0), 1000.0 + (seconds or 0.0)))
    if cpu_lines is not None:
        os.utime(folder / "command.log", (1000.0, 1000.0))
    return folder


def test_file_times_give_minutes(tmp_path):
    folder = make_run(tmp_path, "bugwake", "hold", "tt", seconds=90.0)
    assert ci_cpu.run_minutes(str(folder)) == pytest.approx(1.5)


def test_printed_cpu_wins_over_file_times(tmp_path):
    folder = make_run(tmp_path, "bugwake", "decode", "tt", seconds=600.0,
                      cpu_lines="decode.py: decode_rf took 240.0 s of CPU\ndecode.py: decode took 30.0 s of CPU\n")
    assert ci_cpu.run_minutes(str(folder)) == pytest.approx(4.5)


@pytest.mark.parametrize("order", [("ff_hot", "tt"), ("tt", "ff_hot")])
def test_span_total_and_typical_corner_in_both_orders(tmp_path, order):
    seconds = {"tt": 60.0, "ff_hot": 180.0}
    for run in order:
        make_run(tmp_path, "bugwake", "loop", run, seconds=seconds[run])
    make_run(tmp_path, "bugwake", "loop", "tt_sample_1", seconds=120.0)
    table, total = ci_cpu.rows(str(tmp_path), ["bugwake"])
    by_label = {row[0]: row for row in table}
    assert by_label["loop"][2:] == (2, "1.0 to 3.0", "1.0", pytest.approx(4.0))
    assert by_label["loop, samples"][2:] == (1, "2.0", "2.0", pytest.approx(2.0))
    assert total == pytest.approx(6.0)


def test_second_configuration_is_named(tmp_path):
    make_run(tmp_path, "bugwake", "lna", "tt", seconds=6.0)
    make_run(tmp_path, "det_core", "lna", "tt", seconds=12.0)
    labels = [row[0] for row in ci_cpu.rows(str(tmp_path), ["bugwake", "det_core"])[0]]
    assert labels == ["lna", "lna (det_core configuration)"]


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.rows(str(tmp_path), ["bugwake"])


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "bugwake" / "spec" / "wake").mkdir(parents=True)
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.rows(str(tmp_path), ["bugwake"])


def test_command_log_without_cpu_fails(tmp_path):
    folder = make_run(tmp_path, "bugwake", "decode", "tt", seconds=60.0, cpu_lines="decode.py: took forever\n")
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.run_minutes(str(folder))
