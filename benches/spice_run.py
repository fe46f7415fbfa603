import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Lines of an ngspice log after which its results mean nothing. A failed measure is among them, because every
# measure of these decks feeds a figure, and so are PWL times out of order, which ngspice only warns of.
FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                     r"unable to open input file|^too (few|many) parameters for subcircuit|non-increasing pwl|"
                     r"^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!|^\w+\s*=\s*failed\s*$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def corner_deck(source, header, netlist, params=None):
    """The bench deck with the corner's models and cells read in, project paths made whole, and the corner's
    parameters set after the deck's own defaults, because the last .param wins."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(header) as handle:
        corner_params = [line for line in handle.read().splitlines() if line.lower().startswith(".param")]
    if not lines:
        raise MeasureError(f"{source} is empty")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and not os.path.isabs(match[1]):
            line = f".include {os.path.join(ROOT, match[1])}"
        body.append(line)
    own = [f".param {name}={value}" for name, value in (params or {}).items()]
    # ngspice loses one of the parameters that are defined twice unless more parameters follow them.
    spare = ".param " + " ".join(f"deck_spare{number}=0" for number in range(100))
    includes = [f'.include "{os.path.abspath(path)}"' for path in (header, netlist)]
    return "\n".join([lines[0], *includes, *body, *corner_params, *own, spare, ".end"]) + "\n"


def check_log(text, needed=()):
    """The needed figures of a run, after making sure that it ran cleanly and printed each of them."""
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise MeasureError(f"ngspice failed: {failures[0]}")
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match[1].lower()] = match[2]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    figures = {}
    for name in needed:
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise MeasureError(f"cannot read {name} = {printed[name]}") from None
    return figures


def simulate(folder, name, text, needed=(), *, tag):
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{tag}: {name} took {seconds:.1f} s of CPU", file=sys.stderr)
    with open(log, errors="replace") as handle:
        text = handle.read()
    try:
        figures = check_log(text, needed)
    except MeasureError as error:
        raise MeasureError(f"{error}; see {log}") from None
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {log}")
    return figures


def signoff_inputs():
    """The corner's header and the cells' netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, netlist
