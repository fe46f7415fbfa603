#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RTL = ["rtl/wurx_ctrl.sv"]
GATES = ["build/wurx_ctrl.v"]
GATE_SOURCES = ["rtl/wurx_ctrl.sv", "flow/synth.ys"]
BENCH = ["tb/wurx_ctrl_ref.sv", "tb/wurx_ctrl_dut.sv", "tb/wurx_ctrl_tb.sv"]
RESET = ["tb/wurx_ctrl_dut.sv", "tb/wurx_ctrl_reset_tb.sv"]

# Both benches are deterministic and make exactly this many checks and looks. A run with fewer was cut short, or
# lost a section, and fails.
MIN_CHECKS = 6306
MIN_LOOKS = 1188


class BenchError(Exception):
    pass


def read_figures(text, names):
    """The integer given to each name on a line of the form "name = value", which must appear once."""
    values = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if len(lines) != 1:
            raise BenchError(f"{name}: {len(lines)} lines instead of one")
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"{name}: garbled line {lines[0]!r}")
        values[name] = int(match.group(1))
    return values


def used_cells(netlist):
    """Names of the kit cells that a structural Verilog netlist instantiates."""
    return sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist, re.M)))


def cell_models(library, cells):
    """The `celldefine blocks of the kit's Verilog for the named cells.

    Only the cells in use are taken, because Icarus cannot compile the specify blocks of some other cells."""
    blocks = {}
    for block in re.findall(r"`timescale[^\n]*\n`celldefine\n.*?`endcelldefine\n", library, re.S):
        name = re.search(r"^module\s+(\w+)", block, re.M)
        if name:
            blocks[name.group(1)] = block
    missing = [cell for cell in cells if cell not in blocks]
    if missing:
        raise BenchError(f"cells not in the kit's Verilog: {missing}")
    return "".join(blocks[cell] for cell in cells)


def run(command, log, cwd):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}; see {log}")
    return Path(log).read_text()


def simulate(name, sources, defines, work):
    """Output of one bench, compiled and run in Icarus."""
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", image, *sources], work / f"{name}.compile.log", ROOT)
    return run(["vvp", "-n", image], work / f"{name}.log", work)


def kit_sources(work, view, cells):
    """The kit's Verilog models of the named cells, written into the run folder, and the kit's primitives."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    models = work / f"sg13g2_cells_{view}.v"
    models.write_text(cell_models((kit / "sg13g2_stdcell.v").read_text(), cells))
    return [models, kit / "sg13g2_udp.v"]


def rtl_sources(work):
    """The RTL, with the models of the kit cells that it instantiates itself."""
    sources = [ROOT / source for source in RTL]
    cells = sorted(set(cell for source in sources for cell in used_cells(source.read_text())))
    return (kit_sources(work, "rtl", cells) if cells else []) + sources


def gate_sources(work):
    netlist = ROOT / GATES[0]
    if not netlist.exists():
        raise BenchError(f"{GATES[0]} is missing: run make logic")
    stale = [source for source in GATE_SOURCES if (ROOT / source).stat().st_mtime > netlist.stat().st_mtime]
    if stale:
        raise BenchError(f"{GATES[0]} is older than {stale}: run make logic")
    cells = used_cells(netlist.read_text())
    if not cells:
        raise BenchError(f"{GATES[0]} instantiates no kit cell")
    return kit_sources(work, "gates", cells) + [netlist]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # BOTH VIEWS
    figures = {}
    try:
        views = {"rtl": (rtl_sources(work), []),
                 "gates": (gate_sources(work), ["-DGATES"])}
        for view, (design, defines) in views.items():
            bench = read_figures(simulate(f"bench_{view}", [ROOT / source for source in BENCH] + design,
                                          defines, work), ["checks", "failures"])
            reset = read_figures(simulate(f"reset_{view}", [ROOT / source for source in RESET] + design,
                                          defines, work), ["looks", "reset_unknown"])
            if bench["checks"] < MIN_CHECKS or reset["looks"] < MIN_LOOKS:
                raise BenchError(f"{view}: {bench['checks']} checks and {reset['looks']} looks, "
                                 f"fewer than {MIN_CHECKS} and {MIN_LOOKS}")
            figures[view] = {**bench, **reset}
    except (BenchError, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for view, values in figures.items():
        print(f"failures_{view} = {values['failures']}")
        print(f"reset_unknown_{view} = {values['reset_unknown']}")
    print(f"failures = {sum(values['failures'] for values in figures.values())}")
    print(f"reset_unknown = {sum(values['reset_unknown'] for values in figures.values())}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic.py: the Icarus runs took {used.ru_utime + used.ru_stime:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
