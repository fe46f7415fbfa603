import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import characteristics  # noqa: E402

CASES = Path(__file__).parent / "cases"
DET_CORE = CASES / "values_det_core.csv"
STARTUP_SS_COLD = CASES / "values_startup_ss_cold.csv"
HEADER = "row,where,value,unit,netlist\n"


def lines_of(text):
    """Table lines as lists of cells, the header left out."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            rows.append([line[7:]])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[7:])
    return rows[1:]


def write(path, text):
    path.write_text(HEADER + text)
    return path


def test_min_typical_and_max_over_the_corners():
    text = characteristics.table([DET_CORE], {"lna_gain": "LNA-mode gain"}, "tt", "python3 doc/characteristics.py")
    assert text.splitlines()[0] == ".. Generated, not edited by hand, by: python3 doc/characteristics.py"
    assert lines_of(text) == [["LNA-mode gain", "", "21.29", "23.03", "23.3", "dB", "tt, ss_cold, ff_hot", "layout"]]


def test_min_and_max_do_not_follow_the_order_of_the_rows(tmp_path):
    rows = DET_CORE.read_text().splitlines()
    flipped = tmp_path / "values.csv"
    flipped.write_text("\n".join([rows[0]] + rows[:0:-1]) + "\n")
    for path in (DET_CORE, flipped):
        least, middle, greatest = lines_of(characteristics.table([path], {}, "tt", "cmd"))[0][2:5]
        assert (least, middle, greatest) == ("21.29", "23.03", "23.3")


def test_runs_of_several_files_merge_by_row_and_condition(tmp_path):
    typical = write(tmp_path / "tt.csv", "loop_startup,tt rx_mode=1.0,13.03,us,schematic\n"
                                         "loop_startup,tt rx_mode=2,12.97,us,schematic\n")
    text = characteristics.table([STARTUP_SS_COLD, typical], {"loop_startup": ""}, "tt", "cmd")
    assert [line[:6] for line in lines_of(text)] == [
        ["loop_startup", "rx_mode=1", "13.03", "13.03", "13.7", "us"],
        ["loop_startup", "rx_mode=2", "12.97", "12.97", "13.71", "us"]]


def test_samples_pool_and_the_typical_value_is_the_nominal_run(tmp_path):
    path = write(tmp_path / "values.csv", "error,tt,0.58,dB,layout\nerror,tt sample 1,0.37,dB,layout\n"
                                          "error,tt sample 2,0.95,dB,layout\nerror,ss_cold,0.89,dB,layout\n")
    assert lines_of(characteristics.table([path], {}, "tt", "cmd"))[0][1:5] == ["", "0.37", "0.58", "0.95"]
    only = write(tmp_path / "samples.csv", "error,tt sample 1,0.37,dB,layout\nerror,tt sample 2,0.65,dB,layout\n"
                                           "error,tt sample 3,0.95,dB,layout\n")
    assert lines_of(characteristics.table([only], {}, "tt", "cmd"))[0][2:5] == ["0.37", "0.65", "0.95"]


def test_a_statistic_keeps_its_words_and_no_typical_corner_leaves_typ_empty():
    row = lines_of(characteristics.table([STARTUP_SS_COLD], {"detector_current_spread": ""}, "tt", "cmd"))[0]
    assert row[:5] == ["detector_current_spread", "rx_mode=1, sigma/mean of 5 samples", "0.06234", "", "0.06234"]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("row,where,value,netlist\nlna_gain,tt,23,layout\n", "no column unit"),
    (HEADER, "no data"),
    (HEADER + "lna_gain,tt,2x3,dB,layout\n", "cannot read value"),
    (HEADER + "lna_gain,tt,23,dB\n", "fields"),
    (HEADER + "lna_gain,tt,23,dB,layout\nlna_gain,ss_cold,20,mdB,layout\n", "no unit|mdB"),
    (HEADER + "lna_gain,,23,dB,layout\n", "where"),
    (HEADER + "lna_gain,tt rx_mode 1,23,dB,layout\n", "where"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(characteristics.InputError, match=message):
        characteristics.table([path], {}, "tt", "cmd")


def test_a_chosen_row_without_values_fails():
    with pytest.raises(characteristics.InputError, match="lna_gain_temp"):
        characteristics.table([DET_CORE], {"lna_gain": "", "lna_gain_temp": ""}, "tt", "cmd")


def test_the_same_point_in_two_files_fails(tmp_path):
    again = write(tmp_path / "again.csv", "lna_gain,tt,23.0,dB,layout\n")
    with pytest.raises(characteristics.InputError, match="both"):
        characteristics.table([DET_CORE, again], {}, "tt", "cmd")
    swept = write(tmp_path / "swept.csv", "loop_startup,ss_cold rx_mode=2.0,13.5,us,schematic\n")
    with pytest.raises(characteristics.InputError, match="both"):
        characteristics.table([STARTUP_SS_COLD, swept], {}, "tt", "cmd")


def test_the_command_line_names_itself_and_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "doc/characteristics.py", str(DET_CORE), "--row", "lna_gain=LNA gain"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[0] == (".. Generated, not edited by hand, by: python3 doc/characteristics.py "
                                           f"{DET_CORE} --row 'lna_gain=LNA gain'")
    done = subprocess.run([sys.executable, "doc/characteristics.py", str(tmp_path / "none.csv")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "none.csv" in done.stderr
