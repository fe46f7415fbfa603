"""CPU time of every bench run of a finished signoff run, as the README's Markdown table.

A run of a command bench (decode) prints the CPU time of its ngspice runs as "took N s of CPU". For every other
run the time from the first to the last file of its folder stands in for the CPU time of its one ngspice thread,
which holds while no more runs than cores share the machine. Mismatch samples are tabled apart from corner runs.

    python3 benches/ci_cpu.py build/signoff bugwake det_core
"""
import glob
import os
import re
import sys

CPU_LINE = re.compile(r"took ([0-9.]+) s of CPU")

SCOPE = {
    "wake": "whole circuit: power-up, 25 us of tracking, a 300 ns burst at -30 dBm and 2.5 us after it",
    "decode": "analog level with the 30 ns burst, the model's stage deck, then the whole circuit with the pattern "
              "and, at -30 dBm in low-power mode, the tester's procedure in a second hold",
    "decode, samples": "analog level: the 30 ns burst, the pattern and, at -30 dBm in low-power mode, the procedure "
                       "in one deck, then the stage deck",
    "stage_startup": "whole circuit: two supply ramps and two mode changes",
    "startup": "whole circuit: supply ramp and 45 us of tracking",
    "startup, samples": "the same as startup, on one mismatch sample",
    "hold": "detector stages, bias loop, baseband and test path: tracking, then 100 us of hold at 85 C",
    "power": "whole circuit: 60 us in two modes",
    "interstage": "RF chain: a DC search of the hold drive, then AC at six nodes with three port terminations",
    "biasgen": "bias generator with the stage base feeds: AC loop gains and a supply ramp",
    "lna": "RF chain: S-parameters in two modes, with a DC search of the hold drive",
    "atest": "test path: AC loop gains",
    "loop": "bias loop: AC loop gains",
    "bbamp": "baseband amplifier: AC loop gains",
    "model": "detector chain: DC, AC and .noise in two modes, the slicer with three mismatch samples and the hold "
             "edge in two modes",
    "hold_fall": "control logic's transistors: twelve mode changes during hold, each followed by a hold fall",
    "slicer": "baseband and slicer: a slow trip sweep, then a bisection of the least step that trips dout",
    "hold_edge": "analog level: 25 us of tracking, then 1 us of hold",
    "iref_source": "bias generator fed by a PMOS mirror: operating point at two temperatures",
    "logic": "Icarus: reference-model bench and reset test on the RTL and the gate netlist",
    "flow": "OpenROAD: the stock flow to routing with timing at the slow and fast corners",
}


class CpuError(Exception):
    pass


def run_minutes(folder):
    """CPU minutes of one run folder."""
    files = [os.path.join(folder, name) for name in os.listdir(folder)]
    if not files:
        raise CpuError(f"{folder}: empty run folder")
    log = os.path.join(folder, "command.log")
    if os.path.exists(log):
        with open(log) as handle:
            seconds = [float(value) for value in CPU_LINE.findall(handle.read())]
        if not seconds:
            raise CpuError(f"{log}: no CPU time printed")
        return sum(seconds) / 60
    times = [os.path.getmtime(name) for name in files]
    return (max(times) - min(times)) / 60


def bench_runs(build, config):
    """{bench label: [(run name, minutes)]} for one configuration, samples under 'BENCH, samples'."""
    spec = os.path.join(build, config, "spec")
    benches = sorted(path for path in glob.glob(os.path.join(spec, "*")) if os.path.isdir(path))
    if not benches:
        raise CpuError(f"{spec}: no bench folders")
    table = {}
    for bench in benches:
        runs = sorted(path for path in glob.glob(os.path.join(bench, "*")) if os.path.isdir(path))
        if not runs:
            raise CpuError(f"{bench}: no runs")
        for run in runs:
            name = os.path.basename(run)
            label = os.path.basename(bench) + (", samples" if "_sample_" in name else "")
            table.setdefault(label, []).append((name, run_minutes(run)))
    return table


def span(values):
    low, high = min(values), max(values)
    text = [f"{value:.2f}" if value < 1 else f"{value:.1f}" for value in (low, high)]
    return text[0] if text[0] == text[1] else f"{text[0]} to {text[1]}"


def rows(build, configs):
    out, total = [], 0.0
    for index, config in enumerate(configs):
        table = bench_runs(build, config)
        for label in sorted(table, key=lambda name: -sum(minutes for _, minutes in table[name])):
            runs = table[label]
            minutes = [value for _, value in runs]
            typical = [value for name, value in runs if name == "tt" or name.startswith("tt_")]
            shown = label if index == 0 else f"{label} ({config} configuration)"
            out.append((shown, SCOPE.get(label, ""), len(runs), span(minutes), span(typical) if typical else "",
                        sum(minutes)))
            total += sum(minutes)
    return out, total


def markdown(build, configs):
    table, total = rows(build, configs)
    lines = ["| bench | what a run simulates | runs | CPU a run (min) | at tt (min) | total (min) |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {a} | {b} | {c} | {d} | {e} | {f:.1f} |" for a, b, c, d, e, f in table]
    lines.append(f"| all runs | | {sum(row[2] for row in table)} | | | {total:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        raise CpuError("usage: ci_cpu.py BUILD_SIGNOFF_DIR CONFIG [CONFIG ...]")
    print(markdown(argv[1], argv[2:]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (CpuError, OSError) as problem:
        sys.exit(f"ci_cpu.py: {problem}")
