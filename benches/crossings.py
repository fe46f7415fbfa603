"""Run each block's shortest bench at the crossings of the specification's ranges and write a table of the rows."""
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/crossings.toml"
CROSSINGS = ["ss_hot_low", "ff_cold_high", "ss_passives_bcs", "ff_passives_wcs"]
BENCHES = {
    "lna": "det_core, lna_stage, coil",
    "interstage": "det_core, lna_stage, coil",
    "hold": "det_core, bias_loop",
    "loop": "bias_loop",
    "biasgen": "bias_gen",
    "bbamp": "bb_amp",
    "atest": "test_path",
    "startup": "whole circuit",
}

ROW = re.compile(r"^row (\w+), (.+?): (.*)$")
BROKEN = re.compile(r"^(\w+) (\S+)[^:]*: (.*(?:ngspice:|runs failed|no line 'name = number').*)$")


def parse(output):
    """Rows and broken runs from the output of `signoff sim`."""
    rows = [{"row": match[1], "status": match[2], "detail": match[3]}
            for match in map(ROW.match, output.splitlines()) if match]
    broken = [line for line in output.splitlines() if BROKEN.match(line)]
    if not rows and not broken:
        raise ValueError("signoff sim printed no row and no run")
    return rows, broken


def run(bench, crossing, cores):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", str(cores)],
                          capture_output=True, text=True)
    return parse(done.stdout + done.stderr)


def main(out="build/crossings.md", benches=(), cores=2):
    lines = ["| bench | blocks | crossing | row | status | worst and range |", "|---|---|---|---|---|---|"]
    broken_runs = []
    for bench, blocks in BENCHES.items():
        if benches and bench not in benches:
            continue
        for crossing in CROSSINGS:
            rows, broken = run(bench, crossing, cores)
            broken_runs += broken
            for row in rows:
                lines.append(f"| {bench} | {blocks} | {crossing} | {row['row']} | {row['status']} | {row['detail']} |")
            for line in broken:
                lines.append(f"| {bench} | {blocks} | {crossing} | | could not run | {line} |")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if broken_runs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]) if len(sys.argv) > 1 else main())
