import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

BENCH_OUTPUT = """\
FAIL at 1000 (hold rises) mode=01 ...
checks = 6306
failures = 3
tb/wurx_ctrl_tb.sv:127: $finish called at 3153000 (10ps)
"""


# FIGURE LINES
def test_known_answer():
    assert logic.read_figures(BENCH_OUTPUT, ["checks", "failures"]) == {"checks": 6306, "failures": 3}


def test_missing_line_fails():
    with pytest.raises(logic.BenchError, match="failures: 0 lines"):
        logic.read_figures("checks = 6306\n", ["checks", "failures"])


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = 3.5", "failures = -1", "failures = 3 4"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.read_figures(f"checks = 1\n{line}\n", ["checks", "failures"])


def test_repeated_line_fails():
    with pytest.raises(logic.BenchError, match="2 lines"):
        logic.read_figures("reset_unknown = 0\nreset_unknown = 0\n", ["reset_unknown"])


def test_other_names_do_not_count():
    assert logic.read_figures("reset_unknown_gates = 4\nreset_unknown = 0\n", ["reset_unknown"]) == {"reset_unknown": 0}


# KIT CELL MODELS
NETLIST = """\
module wurx_ctrl(a, y);
  sg13g2_buf_1 _14_ (
    .A(a),
    .X(y)
  );
  sg13g2_dllrq_1 _10_ (
    .D(a),
  );
endmodule
"""

LIBRARY = """\
// type: buf
`timescale 1ns/10ps
`celldefine
//   module name      : sg13g2_buf_1
module sg13g2_buf_1 (X, A);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module sg13g2_inv_1 (Y, A);
endmodule
`endcelldefine
"""


def test_used_cells():
    assert logic.used_cells(NETLIST) == ["sg13g2_buf_1", "sg13g2_dllrq_1"]


def test_cell_models_take_only_the_named_cells():
    text = logic.cell_models(LIBRARY, ["sg13g2_buf_1"])
    assert "module sg13g2_buf_1" in text and "sg13g2_inv_1" not in text


def test_cell_missing_from_library_fails():
    with pytest.raises(logic.BenchError, match="sg13g2_dllrq_1"):
        logic.cell_models(LIBRARY, ["sg13g2_buf_1", "sg13g2_dllrq_1"])


def test_rtl_view_takes_the_cells_that_the_rtl_instantiates(tmp_path):
    sources = logic.rtl_sources(tmp_path)
    models = sources[0].read_text()
    assert "module sg13g2_nand3b_1" in models and "module sg13g2_a21oi_1" in models
    assert "module sg13g2_dllrq_1" not in models
    assert sources[-1] == logic.ROOT / "rtl" / "wurx_ctrl.sv"
