#!/usr/bin/env python3
import argparse
import csv
import math
import shlex
import statistics
import sys

COLUMNS = ("row", "where", "value", "unit", "netlist")


class InputError(Exception):
    pass


def condition(word):
    """A 'name=value' condition with a numeric value in one spelling, because a sweep of signoff sim writes
    rx_mode=1.0 where a row writes rx_mode=1."""
    name, _, value = word.partition("=")
    try:
        return f"{name}={float(value):g}"
    except ValueError:
        return word


def split_where(where):
    """Corner, conditions and sample number (None for a nominal run) of a 'where' entry such as 'tt rx_mode=1',
    'tt sample 2' or 'ss_cold rx_mode=1, sigma/mean of 5 samples'."""
    place, _, statistic = where.partition(",")
    words = place.split()
    if not words:
        raise InputError(f"cannot read where '{where}'")
    corner, rest = words[0], words[1:]
    sample = None
    if len(rest) >= 2 and rest[-2] == "sample" and rest[-1].isdigit():
        sample, rest = int(rest[-1]), rest[:-2]
    if not all("=" in word for word in rest):
        raise InputError(f"cannot read where '{where}'")
    conditions = [condition(word) for word in rest]
    if statistic.strip():
        conditions.append(statistic.strip())
    return corner, ", ".join(conditions), sample


def read_values(paths):
    """Values of every row and condition, keyed by corner, from one or more values.csv files."""
    found = {}
    units = {}
    origin = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None:
                raise InputError(f"{path} is empty")
            missing = [name for name in COLUMNS if name not in reader.fieldnames]
            if missing:
                raise InputError(f"{path} has no column {', '.join(missing)}")
            rows = list(reader)
        if not rows:
            raise InputError(f"{path} has no data")
        for line, entry in enumerate(rows, start=2):
            if None in entry or None in entry.values():
                raise InputError(f"{path} line {line} does not have {len(reader.fieldnames)} fields")
            name, where = entry["row"].strip(), entry["where"].strip()
            corner, conditions, sample = split_where(where)
            # The same point in two files means two runs are mixed.
            point = (name, corner, conditions, sample)
            if origin.setdefault(point, path) != path:
                raise InputError(f"{name} at '{where}' is in both {origin[point]} and {path}")
            try:
                value = float(entry["value"])
            except ValueError:
                raise InputError(f"{path} line {line}: cannot read value '{entry['value']}'") from None
            if not math.isfinite(value):
                raise InputError(f"{path} line {line}: value '{entry['value']}' is not a number")
            unit = entry["unit"].strip()
            if units.setdefault(name, unit) != unit:
                raise InputError(f"{name} is in {units[name] or 'no unit'} and in {unit or 'no unit'}")
            entries = found.setdefault(name, {}).setdefault(conditions, {"corners": {}, "netlists": []})
            entries["corners"].setdefault(corner, []).append((value, sample is not None))
            if entry["netlist"].strip() not in entries["netlists"]:
                entries["netlists"].append(entry["netlist"].strip())
    return found, units


def summarise(corners, typical):
    """Least, typical and greatest value. The typical value is the median at the typical corner, taken over
    its nominal runs, or over its samples where it has no nominal run."""
    values = [value for runs in corners.values() for value, _ in runs]
    at_typical = corners.get(typical, [])
    nominal = [value for value, sample in at_typical if not sample]
    middle = nominal or [value for value, _ in at_typical]
    return min(values), statistics.median(middle) if middle else None, max(values)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(paths, chosen, typical, command):
    found, units = read_values(paths)
    names = list(chosen) if chosen else list(found)
    absent = [name for name in names if name not in found]
    if absent:
        raise InputError(f"no values for {', '.join(absent)}")
    lines = [f".. Generated, not edited by hand, by: {command}", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["Figure", "Conditions", "Min", f"Typ ({typical})", "Max", "Unit", "Corners", "Netlist"]
    for index, cell in enumerate(header):
        lines.append(("   * - " if index == 0 else "     - ") + cell)
    for name in names:
        label = chosen.get(name) or name
        for conditions, point in found[name].items():
            least, middle, greatest = summarise(point["corners"], typical)
            cells = [label, conditions, number(least), number(middle), number(greatest), units[name],
                     ", ".join(point["corners"]), ", ".join(point["netlists"])]
            for index, cell in enumerate(cells):
                lines.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return "\n".join(lines) + "\n"


def parse_rows(words):
    chosen = {}
    for word in words:
        name, _, label = word.partition("=")
        if not name:
            raise InputError(f"cannot read --row '{word}'")
        chosen[name] = label
    return chosen


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Print an RST table of min, typical and max over the corners "
                                                 "from signoff's spec/values.csv files.")
    parser.add_argument("values", nargs="+", metavar="VALUES_CSV")
    parser.add_argument("--row", action="append", default=[], metavar="NAME[=LABEL]",
                        help="a row to print, in this order, under its label (default: every row)")
    parser.add_argument("--typical", default="tt", help="the corner of the typical column")
    args = parser.parse_args()
    command = shlex.join(["python3", "doc/characteristics.py", *sys.argv[1:]])
    try:
        sys.stdout.write(table(args.values, parse_rows(args.row), args.typical, command))
    except (InputError, OSError) as error:
        sys.exit(f"characteristics.py: {error}")
