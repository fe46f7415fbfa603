#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = "build/wurx_ctrl.v"
NETLIST_SOURCES = ["rtl/wurx_ctrl.sv", "flow/synth.ys"]
CONFIG = "flow/orfs/config.mk"
TIMING = "flow/orfs/timing.tcl"
SDC = "flow/wurx_ctrl.sdc"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
MAX_CELLS = 30
TOLERANCE_NS = 1e-3


class FlowError(Exception):
    pass


# REPORTS
def read_paths(text):
    """Endpoint pin and slack of each path in an OpenSTA full report, with the setup margin of a borrowing latch.

    OpenSTA gives slack 0 to a latch that borrows within its limit, so the margin is taken as max time borrow less
    actual time borrow. On a miss it equals the negative slack."""
    paths = []
    for block in re.split(r"\n(?=Startpoint: )", text):
        if not block.startswith("Startpoint: "):
            continue
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not slack:
            raise FlowError(f"a path without its slack: {block.splitlines()[0]!r}")
        data_path = block.split("data arrival time")[0]
        pins = re.findall(r"^\s+(?:-?\d+\.\d+\s+){1,2}[v^]\s+(\S+)\s+\(\w+\)\s*$", data_path, re.M)
        if not pins:
            raise FlowError(f"a path without its endpoint pin: {block.splitlines()[0]!r}")
        path = {"endpoint": pins[-1], "slack": float(slack.group(1))}
        most = re.search(r"^max time borrow\s+(-?\d+\.\d+)", block, re.M)
        actual = re.search(r"^actual time borrow\s+(-?\d+\.\d+)", block, re.M)
        if bool(most) != bool(actual):
            raise FlowError(f"half a borrowing report at {path['endpoint']}")
        if most:
            margin = float(most.group(1)) - float(actual.group(1))
            if abs(min(margin, 0.0) - path["slack"]) > TOLERANCE_NS:
                raise FlowError(f"{path['endpoint']}: slack {path['slack']} but borrow margin {margin}")
            path["margin"] = margin
        paths.append(path)
    return paths


def read_endpoints(text):
    """{pin: slack} from an OpenSTA report in -format end."""
    found = {}
    for pin, slack in re.findall(r"^(\S+) \(\w+\)\s+-?\d+\.\d+\s+-?\d+\.\d+\s+(-?\d+\.\d+) \((?:MET|VIOLATED)\)",
                                 text, re.M):
        found[pin] = min(float(slack), found.get(pin, float("inf")))
    return found


def route_violations(metrics, drc_report):
    """DRC errors plus antenna-violating nets after the route step.

    The DRC errors are the larger of the step's metric and the markers in its DRC report, which is empty when
    clean."""
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    missing = [key for key in keys if not isinstance(metrics.get(key), int)]
    if missing:
        raise FlowError(f"route metrics lack {missing}")
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    return max(metrics[keys[0]], markers) + metrics[keys[1]]


# NETLISTS
def clean(name):
    """Net or instance name without the escapes of Verilog (\\mode[0]) and of odb (mode\\[0\\])."""
    return name.strip().lstrip("\\").replace("\\", "")


def read_yosys_verilog(text):
    """Instances {name: (master, {pin: net})} and ports {port: net} of a flat structural netlist."""
    body = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    if re.search(r"^\s*assign\b", body, re.M):
        raise FlowError("the netlist has assign statements, which the comparison does not read")
    ports = {}
    for names in re.findall(r"^\s*(?:input|output|inout)\s+(?:\[[^]]*\]\s*)?(.*?);", body, re.M):
        for name in re.findall(r"\\\S+|[\w$]+", names):
            ports[clean(name)] = clean(name)
    instances = {}
    for master, name, pins in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|[\w$]+)\s*\((.*?)\);", body, re.M | re.S):
        connections = {pin: clean(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", pins)}
        instances[clean(name)] = (master, connections)
    return instances, ports


def read_routed(text):
    """Instances and ports as flow/orfs/timing.tcl writes them."""
    instances, ports = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "inst" and len(words) >= 3:
            connections = dict(clean(word).split("=", 1) for word in words[3:])
            instances[clean(words[1])] = (words[2], connections)
        elif words[0] == "port" and len(words) == 3:
            ports[clean(words[1])] = clean(words[2])
        else:
            raise FlowError(f"unreadable netlist line {line!r}")
    return instances, ports


def logic_cells(instances):
    """Instances with a signal connection, so that fill cells (supplies alone) are left out."""
    return {name: cell for name, cell in instances.items() if cell[1]}


def connectivity(instances, ports):
    """Masters by instance, and each net as the set of pins and ports on it, whatever the nets are named."""
    nets = {}
    for name, (_, connections) in instances.items():
        for pin, net in connections.items():
            nets.setdefault(net, set()).add(f"{name}/{pin}")
    for port, net in ports.items():
        nets.setdefault(net, set()).add(f"port:{port}")
    return {name: master for name, (master, _) in instances.items()}, Counter(frozenset(pins) for pins in nets.values())


def compare_netlists(synthesised, routed):
    """Differences between the logic cells of two netlists, one line each."""
    masters_a, nets_a = connectivity(logic_cells(synthesised[0]), synthesised[1])
    masters_b, nets_b = connectivity(logic_cells(routed[0]), routed[1])
    problems = []
    for name in sorted(masters_a.keys() | masters_b.keys()):
        if masters_a.get(name) != masters_b.get(name):
            problems.append(f"instance {name}: {masters_a.get(name)} synthesised, {masters_b.get(name)} routed")
    for pins in sorted((nets_a - nets_b) + (nets_b - nets_a), key=sorted):
        side = "synthesised" if nets_a[pins] > nets_b[pins] else "routed"
        problems.append(f"net on {sorted(pins)} only in the {side} netlist")
    return problems


# RUNS
def run(command, log, cwd, environment):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{' '.join(map(str, command))} exited with {done.returncode}; see {log}")


def read_text(path):
    if not path.is_file() or not path.read_text().strip():
        raise FlowError(f"report missing or empty: {path}")
    return path.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY
    orfs = work / "orfs"
    reports = work / "timing"
    try:
        if orfs.resolve().is_relative_to(flow_home.resolve()):
            raise FlowError("the run folder lies in $FLOW_HOME")
        netlist = ROOT / NETLIST
        if not netlist.is_file():
            raise FlowError(f"{NETLIST} is missing: run make logic")
        stale = [source for source in NETLIST_SOURCES if (ROOT / source).stat().st_mtime > netlist.stat().st_mtime]
        if stale:
            raise FlowError(f"{NETLIST} is older than {stale}: run make logic")
        for folder in (orfs, reports):
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)

        # STOCK FLOW TO ROUTE
        liberty = {f"{corner.upper()}_LIB_FILES": str(kit / name) for corner, name in CORNERS.items()}
        environment = dict(os.environ, BUGWAKE_ROOT=str(ROOT), OMP_NUM_THREADS="1", **liberty)
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / CONFIG}", f"WORK_HOME={orfs}", "route"],
            work / "orfs.log", orfs, environment)

        # TIMING AND NETLIST OF THE ROUTED BLOCK
        base = "ihp-sg13g2/wurx_ctrl/base"
        environment.update(BUGWAKE_ODB=str(orfs / "results" / base / "5_route.odb"), BUGWAKE_SDC=str(ROOT / SDC),
                           BUGWAKE_REPORTS=str(reports),
                           RCX_RULES=str(flow_home / "platforms/ihp-sg13g2/rcx_patterns.rules"))
        run(["openroad", "-no_init", "-exit", str(ROOT / TIMING)], work / "timing.log", reports, environment)

        # ROUTE AND TIMING FIGURES
        drc_report = orfs / "reports" / base / "5_route_drc.rpt"
        if not drc_report.is_file():
            raise FlowError(f"report missing: {drc_report}")
        violations = route_violations(json.loads(read_text(orfs / "logs" / base / "5_2_route.json")),
                                      drc_report.read_text())
        setup, hold, endpoints = [], [], set()
        for corner in CORNERS:
            for name, into in (("setup", setup), ("hold", hold)):
                paths = read_paths(read_text(reports / f"{name}_{corner}.rpt"))
                ends = read_endpoints(read_text(reports / f"{name}_{corner}_end.rpt"))
                if not paths or not ends:
                    raise FlowError(f"no timed path in the {name} reports at {corner}")
                if {path["endpoint"] for path in paths} != set(ends):
                    raise FlowError(f"{name} at {corner}: the full and the endpoint reports name other pins")
                into += [path.get("margin", path["slack"]) for path in paths]
                endpoints |= set(ends)

        # SAME CELLS AS SYNTHESIS
        synthesised = read_yosys_verilog(netlist.read_text())
        routed = read_routed(read_text(reports / "netlist.txt"))
        problems = compare_netlists(synthesised, routed)
        if problems:
            raise FlowError("the routed logic cells differ from build/wurx_ctrl.v's:\n  " + "\n  ".join(problems))
        cells = len(logic_cells(routed[0]))
        if not logic_cells(synthesised[0]) or cells > MAX_CELLS:
            raise FlowError(f"{cells} routed logic cells, against 1 to {MAX_CELLS}")
    except (FlowError, OSError, ValueError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"cell_count = {cells}")
    print(f"timed_endpoints = {len(endpoints)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow.py: the flow and timing runs took {used.ru_utime + used.ru_stime:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
