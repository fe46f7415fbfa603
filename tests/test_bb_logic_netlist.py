import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import logic_netlist  # noqa: E402

CELLS = """\
.subckt sg13g2_inv_1 Y A VDD VSS
XM0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_dllrq_1 Q D GATE_N
+ RESET_B VDD VSS
.ends
"""

INPUTS = ["mode", "test_en", "atest_sel", "hold", "rst_n"]
OUTPUTS = ["det1", "amp1", "det4", "amp4", "en23", "wake", "sel4", "trk",
           "tst1", "tst4", "aten", "asel", "en_bias", "en_lna"]


def design(cells, drop=None):
    ports = {"mode": {"direction": "input", "bits": [2, 3]}}
    bit = 4
    for name in INPUTS[1:] + OUTPUTS:
        ports[name] = {"direction": "output" if name in OUTPUTS else "input", "bits": [bit]}
        bit += 1
    if drop:
        del ports[drop]
    netnames = {name: {"bits": port["bits"]} for name, port in ports.items()}
    netnames["held"] = {"bits": [40]}
    return {"modules": {"wurx_ctrl": {"ports": ports, "cells": cells, "netnames": netnames}}}


def bit_of(name):
    return design({})["modules"]["wurx_ctrl"]["ports"][name]["bits"]


def test_pins_follow_subckt_line_with_continuation():
    pins = logic_netlist.read_subckt_pins(CELLS)
    assert pins["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert pins["sg13g2_dllrq_1"] == ["Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"]


def test_known_netlist():
    cells = {
        "$latch": {"type": "sg13g2_dllrq_1", "connections": {
            "Q": [40], "D": [bit_of("mode")[1]], "GATE_N": bit_of("hold"), "RESET_B": bit_of("rst_n")}},
        "$inv": {"type": "sg13g2_inv_1", "connections": {"Y": bit_of("det1"), "A": [40]}},
    }
    text, count = logic_netlist.to_spice(design(cells), logic_netlist.read_subckt_pins(CELLS))
    lines = text.splitlines()
    assert count == 2
    assert lines[0] == ".subckt wurx_ctrl " + " ".join(logic_netlist.PORTS)
    assert lines[0].split()[2:4] == ["mode1", "mode0"]
    assert lines[1] == "xu0_inv_1 det1 n40_held vdd vss sg13g2_inv_1"
    assert lines[2] == "xu1_dllrq_1 n40_held mode1 hold rst_n vdd vss sg13g2_dllrq_1"
    assert lines[-1] == ".ends wurx_ctrl"


def test_unknown_cell_fails():
    cells = {"$inv": {"type": "sg13g2_inv_2", "connections": {"Y": bit_of("det1"), "A": bit_of("hold")}}}
    with pytest.raises(ValueError, match="sg13g2_inv_2"):
        logic_netlist.to_spice(design(cells), logic_netlist.read_subckt_pins(CELLS))


def test_unconnected_or_constant_pin_fails():
    pins = logic_netlist.read_subckt_pins(CELLS)
    open_pin = {"$inv": {"type": "sg13g2_inv_1", "connections": {"Y": bit_of("det1")}}}
    with pytest.raises(ValueError, match="unconnected"):
        logic_netlist.to_spice(design(open_pin), pins)
    constant = {"$inv": {"type": "sg13g2_inv_1", "connections": {"Y": bit_of("det1"), "A": ["0"]}}}
    with pytest.raises(ValueError, match="constant"):
        logic_netlist.to_spice(design(constant), pins)


def test_missing_port_or_module_fails():
    pins = logic_netlist.read_subckt_pins(CELLS)
    with pytest.raises(ValueError, match="trk"):
        logic_netlist.to_spice(design({}, drop="trk"), pins)
    with pytest.raises(KeyError):
        logic_netlist.to_spice({"modules": {}}, pins)
