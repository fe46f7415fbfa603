#!/usr/bin/env python3

import json
import os
import subprocess
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = "spice/sg13g2_stdcell.spice"
MAX_CELLS = 30

PORTS = ["mode1", "mode0", "test_en", "atest_sel", "hold", "rst_n",
         "det1", "amp1", "det4", "amp4", "en23", "wake", "sel4", "trk",
         "tst1", "tst4", "aten", "asel", "en_bias", "en_lna", "vdd", "vss"]
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


def read_subckt_pins(spice_text):
    """Pin order of every .subckt line, continuation lines included."""
    pins = {}
    lines = spice_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        names = words[2:]
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            names += lines[following][1:].split()
            following += 1
        pins[words[1]] = [name for name in names if "=" not in name]
    return pins


def port_net_name(name, bit, width):
    """mode[1] after splitnets, or bit 1 of mode before it, is mode1."""
    name = name.replace("[", "").replace("]", "")
    return f"{name}{bit}" if width > 1 else name


def to_spice(design, cell_pins, top="wurx_ctrl"):
    """Return the subcircuit text and the number of cells of the Yosys JSON design."""
    module = design["modules"][top]

    # NET NAMES
    net_names = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for offset, bit in enumerate(port["bits"]):
            if isinstance(bit, int):
                net_names[bit] = port_net_name(name, offset, width)
    for name, net in module["netnames"].items():
        for offset, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in net_names:
                clean = name.lstrip("\\$").replace(".", "_").replace("$", "_")
                clean = clean.replace(":", "_").replace("[", "_").replace("]", "")
                net_names[bit] = f"n{bit}_{clean}"[:40] if len(net["bits"]) == 1 else f"n{bit}"

    ports_seen = set(net_names[bit] for port in module["ports"].values()
                     for bit in port["bits"] if isinstance(bit, int))
    missing = [port for port in PORTS if port not in ports_seen and port not in ("vdd", "vss")]
    if missing:
        raise ValueError(f"ports not in the synthesised design: {missing}")

    # INSTANCES
    lines = [f".subckt {top} " + " ".join(PORTS)]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            raise ValueError(f"cell {kind} is not in the kit's SPICE netlist")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in cell["connections"]:
                raise ValueError(f"{instance}: pin {pin} of {kind} is unconnected")
            bits = cell["connections"][pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"{instance}: pin {pin} is tied to a constant")
            nodes.append(net_names[bits[0]])
        lines.append(f"xu{index}_{kind.removeprefix('sg13g2_')} " + " ".join(nodes) + f" {kind}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(module["cells"])


def main():
    root = Path(__file__).resolve().parent.parent
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    build = root / "build"
    build.mkdir(exist_ok=True)

    liberty = build / "sg13g2_stdcell_typ.lib"
    if liberty.is_symlink() or liberty.exists():
        liberty.unlink()
    liberty.symlink_to(kit / LIBERTY)

    environment = dict(os.environ, TMPDIR="/tmp")
    subprocess.run(["yosys", "-q", "-l", str(build / "synth.log"), "-s", "flow/synth.ys"],
                   cwd=root, env=environment, check=True)

    design = json.loads((build / "wurx_ctrl.json").read_text())
    cell_pins = read_subckt_pins((kit / CELL_SPICE).read_text())
    text, count = to_spice(design, cell_pins)
    (build / "wurx_ctrl.sp").write_text(text)
    print(f"wurx_ctrl: {count} cells, build/wurx_ctrl.sp")
    if count > MAX_CELLS:
        print(f"wurx_ctrl: more than {MAX_CELLS} cells", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
