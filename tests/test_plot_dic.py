import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plot_dic  # noqa: E402

CASE = Path(__file__).parent / "cases" / "dic_synthetic.csv"


def edited(tmp_path, change):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "dic.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_points_by_mode_and_source_sorted_by_power():
    points = plot_dic.read_points(CASE)
    assert sorted(points) == [("boost", "model"), ("boost", "transistor"), ("lp", "model"), ("lp", "transistor")]
    pin_dbm, dic_ua = points["boost", "transistor"]
    assert list(pin_dbm) == [-50, -30, -15]
    assert list(dic_ua) == [1.48, 59.8, 73.7]
    pin_dbm, dic_ua = points["lp", "model"]
    assert np.all(np.diff(pin_dbm) > 0)
    assert dic_ua[pin_dbm == -30][0] == pytest.approx(15.0)
    assert dic_ua[pin_dbm == -40][0] == pytest.approx(1.5)


def test_model_as_lines_transistors_as_markers_on_a_log_axis(tmp_path):
    target = tmp_path / "dic.png"
    plot_dic.main(CASE, target, "synthetic case")
    assert target.stat().st_size > 1000
    axis = plot_dic.draw(CASE, "synthetic case").axes[0]
    assert axis.get_yscale() == "log"
    lines = {line.get_label(): line for line in axis.lines}
    assert set(lines) == {"low-power, model", "low-power, transistors", "boosted, model", "boosted, transistors"}
    assert lines["low-power, model"].get_linestyle() == "-"
    assert lines["boosted, transistors"].get_linestyle() == "None"
    assert lines["boosted, transistors"].get_marker() == "o"
    assert list(lines["low-power, transistors"].get_ydata()) == [1.6, 15.17]
    assert lines["low-power, model"].get_color() != lines["boosted, model"].get_color()


def test_a_missing_column_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [",".join(line.split(",")[:3]) for line in lines])
    with pytest.raises(plot_dic.InputError, match="source"):
        plot_dic.read_points(path)


@pytest.mark.parametrize("old, new, message", [(",lp,", ",low,", "mode"), (",model", ",spice", "source")])
def test_an_unknown_mode_or_source_fails(tmp_path, old, new, message):
    path = edited(tmp_path, lambda lines: lines[:5] + [("," + lines[5]).replace(old, new, 1)[1:]] + lines[6:])
    with pytest.raises(plot_dic.InputError, match=f"unknown {message}"):
        plot_dic.read_points(path)


def test_an_empty_file_or_one_without_rows_fails(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(plot_dic.InputError, match="empty"):
        plot_dic.read_points(empty)
    header = tmp_path / "header.csv"
    header.write_text(CASE.read_text().splitlines()[0] + "\n")
    with pytest.raises(plot_dic.InputError, match="no data"):
        plot_dic.read_points(header)


def test_a_garbled_row_fails(tmp_path):
    for change in (lambda lines: lines[:3] + ["lp,-30,1.2.3,model"] + lines[3:],
                   lambda lines: lines[:3] + ["lp,-30,model"] + lines[3:],
                   lambda lines: lines[:3] + ["lp,-30,15,model,extra"] + lines[3:],
                   lambda lines: lines[:3] + ["lp,-30,-2,model"] + lines[3:]):
        with pytest.raises(plot_dic.InputError, match="line 4"):
            plot_dic.read_points(edited(tmp_path, change))


def test_a_mode_without_rows_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("boost,")])
    with pytest.raises(plot_dic.InputError, match="boost"):
        plot_dic.read_points(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_dic.read_points(tmp_path / "none.csv")
