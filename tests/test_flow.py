import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

# TIMING REPORTS
# A recovery check and a borrowing latch from the slow setup report of a real run.
SETUP = """\
Startpoint: rst_n (input port clocked by hold)
Endpoint: _13_ (recovery check against rising-edge clock hold)
Path Group: asynchronous
Path Type: max
Corner: slow

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock hold (rise edge)
   0.0000    0.0000   clock network delay (propagated)
  98.0000   98.0000 ^ input external delay
   0.0278   98.0278 ^ rst_n (in)
   0.0000   98.0278 ^ _13_/RESET_B (sg13g2_dllrq_1)
            98.0278   data arrival time

 100.0000  100.0000   clock hold (rise edge)
   0.0274  100.0274   clock network delay (propagated)
   0.0000  100.0274   clock reconvergence pessimism
           100.0274 ^ _13_/GATE_N (sg13g2_dllrq_1)
   0.0592  100.0865   library recovery time
           100.0865   data required time
-------------------------------------------------------------
           100.0865   data required time
           -98.0278   data arrival time
-------------------------------------------------------------
             2.0587   slack (MET)

Startpoint: mode[1] (input port clocked by hold)
Endpoint: _13_ (negative level-sensitive latch clocked by hold)
Path Group: hold
Path Type: max
Corner: slow

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock hold (rise edge)
   0.0000    0.0000   clock network delay (propagated)
  98.0000   98.0000 ^ input external delay
   0.0112   98.0112 ^ mode[1] (in)
   0.0000   98.0112 ^ _13_/D (sg13g2_dllrq_1)
            98.0112   data arrival time

  50.0000   50.0000   clock hold (fall edge)
   0.0226   50.0226   clock network delay (propagated)
   0.0000   50.0226   clock reconvergence pessimism
            50.0226 v _13_/GATE_N (sg13g2_dllrq_1)
  47.9886   98.0112   time borrowed from endpoint
            98.0112   data required time
-------------------------------------------------------------
            98.0112   data required time
           -98.0112   data arrival time
-------------------------------------------------------------
             0.0000   slack (MET)

Time Borrowing Information
----------------------------------------------
hold nominal pulse width               50.0000
clock latency difference                0.0048
library setup time                     -0.1142
----------------------------------------------
max time borrow                        49.8905
actual time borrow                     47.9886
----------------------------------------------
"""

SETUP_END = """\
max_delay/setup group asynchronous

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
_13_/RESET_B (sg13g2_dllrq_1)         100.0865   98.0278    2.0587 (MET)
_11_/RESET_B (sg13g2_dllrq_1)         100.0865   98.0278    2.0587 (MET)
_10_/RESET_B (sg13g2_dllrq_1)         100.0866   98.0275    2.0592 (MET)
_12_/RESET_B (sg13g2_dllrq_1)         100.0866   98.0274    2.0592 (MET)

max_delay/setup group hold

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
_10_/D (sg13g2_dllrq_1)                98.0161   98.0161    0.0000 (MET)
_12_/D (sg13g2_dllrq_1)                98.0125   98.0125    0.0000 (MET)
_11_/D (sg13g2_dllrq_1)                98.0122   98.0122    0.0000 (MET)
_13_/D (sg13g2_dllrq_1)                98.0112   98.0112    0.0000 (MET)
"""


def test_paths_known_answer():
    recovery, latch = flow.read_paths(SETUP)
    assert recovery == {"endpoint": "_13_/RESET_B", "slack": 2.0587}
    assert latch["endpoint"] == "_13_/D" and latch["slack"] == 0.0
    assert latch["margin"] == pytest.approx(49.8905 - 47.9886)


def test_endpoints_known_answer():
    ends = flow.read_endpoints(SETUP_END)
    assert len(ends) == 8
    assert ends["_13_/RESET_B"] == 2.0587 and ends["_12_/D"] == 0.0


def test_path_without_slack_fails():
    with pytest.raises(flow.FlowError, match="slack"):
        flow.read_paths(SETUP.replace("slack (MET)", "slack"))


def test_half_borrow_report_fails():
    with pytest.raises(flow.FlowError, match="half"):
        flow.read_paths(SETUP.replace("actual time borrow", "actual borrow"))


def test_borrow_margin_must_agree_with_a_violated_slack():
    # On a miss the negative slack is the margin, so a slack that disagrees means that the report was misread.
    with pytest.raises(flow.FlowError, match="borrow margin"):
        flow.read_paths(SETUP.replace("0.0000   slack (MET)", "-0.5000   slack (VIOLATED)"))


def test_empty_report_has_no_paths():
    assert flow.read_paths("No paths found.\n") == []
    assert flow.read_endpoints("") == {}


# ROUTE
def test_route_violations():
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    assert flow.route_violations(metrics, "") == 3
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Short\nviolation type: EOL\n"
    assert flow.route_violations(metrics, report) == 4


def test_route_metrics_missing_fails():
    with pytest.raises(flow.FlowError, match="lack"):
        flow.route_violations({"detailedroute__route__drc_errors": 0}, "")


# NETLISTS
YOSYS = """\
module wurx_ctrl(\\mode[0] , hold, rst_n, det1, en_lna);
  input \\mode[0] ;
  wire \\mode[0] ;
  input hold;
  input rst_n;
  output det1;
  output en_lna;
  wire \\mode_q[0] ;
  sg13g2_nor2b_1 _00_ (
    .A(hold),
    .B_N(\\mode_q[0] ),
    .Y(det1)
  );
  sg13g2_dllrq_1 _12_ (
    .D(\\mode[0] ),
    .GATE_N(hold),
    .Q(\\mode_q[0] ),
    .RESET_B(rst_n)
  );
  sg13g2_buf_1 _14_ (
    .A(\\mode_q[0] ),
    .X(en_lna)
  );
endmodule
"""

ROUTED = """\
inst _00_ sg13g2_nor2b_1 A=hold B_N=net7 Y=det1
inst _12_ sg13g2_dllrq_1 D=mode\\[0\\] GATE_N=hold RESET_B=rst_n Q=net7
inst _14_ sg13g2_buf_1 A=net7 X=en_lna
inst FILLER_0_0 sg13g2_fill_2
port mode[0] mode\\[0\\]
port hold hold
port rst_n rst_n
port det1 det1
port en_lna en_lna
"""


def test_same_cells_under_other_net_names():
    synthesised = flow.read_yosys_verilog(YOSYS)
    routed = flow.read_routed(ROUTED)
    assert len(flow.logic_cells(routed[0])) == 3
    assert flow.compare_netlists(synthesised, routed) == []


def test_resized_cell_differs():
    routed = flow.read_routed(ROUTED.replace("_14_ sg13g2_buf_1", "_14_ sg13g2_buf_2"))
    problems = flow.compare_netlists(flow.read_yosys_verilog(YOSYS), routed)
    assert problems == ["instance _14_: sg13g2_buf_1 synthesised, sg13g2_buf_2 routed"]


def test_inserted_buffer_differs():
    routed = flow.read_routed(ROUTED.replace("Y=det1", "Y=net9") + "inst output1 sg13g2_buf_4 A=net9 X=det1\n")
    problems = flow.compare_netlists(flow.read_yosys_verilog(YOSYS), routed)
    assert any("output1" in problem for problem in problems)
    assert any("only in the routed netlist" in problem for problem in problems)


def test_rewired_pin_differs():
    routed = flow.read_routed(ROUTED.replace("inst _00_ sg13g2_nor2b_1 A=hold", "inst _00_ sg13g2_nor2b_1 A=rst_n"))
    assert flow.compare_netlists(flow.read_yosys_verilog(YOSYS), routed)


def test_garbled_netlist_line_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.read_routed(ROUTED + "instance _15_\n")


def test_real_netlists_agree():
    netlist = Path(__file__).resolve().parent.parent / "build" / "wurx_ctrl.v"
    assert netlist.exists(), "build/wurx_ctrl.v is missing: make test builds it first"
    instances, ports = flow.read_yosys_verilog(netlist.read_text())
    latched = {pins["D"] for cell, pins in instances.values() if cell == "sg13g2_dllrq_1"}
    assert 0 < len(instances) <= flow.MAX_CELLS and "mode[0]" in ports
    assert {"mode[0]", "mode[1]", "test_en"} <= latched
