import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

# table column, its row, decimals shown
COLUMNS = [
    ("vout", "function", 4),
    ("dc gain", "dc_gain", 1),
    ("phase margin", "phase_margin", 1),
    ("gain margin", "gain_margin", 1),
    ("noise", "noise", 2),
    ("settling", "settling", 0),
    ("wake-up", "wakeup", 2),
    ("power-down current", "powerdown_current", 3),
]

CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "hbt")


class InputError(Exception):
    """A configuration or the values file is missing, garbled or incomplete."""


def load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise InputError(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None


def read_config(path, root):
    """The crossings that the file itself adds, and every row along its includes."""
    top = load_toml(path)
    crossings = []
    for corner in top.get("corner", []):
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise InputError(f"{path}: corner {corner.get('name', '?')} lacks {', '.join(missing)}")
        crossings.append(corner)
    if not crossings:
        raise InputError(f"{path} adds no corner")

    rows = {}
    table, seen = top, {Path(path).resolve()}
    while True:
        for row in table.get("spec", []):
            rows[row["name"]] = row
        if "include" not in table:
            break
        included = Path(root) / table["include"]
        if included.resolve() in seen:
            raise InputError(f"{included} is included twice")
        seen.add(included.resolve())
        table = load_toml(included)
    return crossings, rows


def limits_of(rows):
    picked = []
    for column, name, decimals in COLUMNS:
        row = rows.get(name)
        if row is None:
            raise InputError(f"no row {name} for the {column} column")
        if "min" not in row and "max" not in row:
            raise InputError(f"row {name} has neither min nor max")
        for key, value in row.get("at", {}).items():
            if isinstance(value, list):
                raise InputError(f"row {name} sweeps {key}, and the table holds one value a crossing")
        picked.append((column, name, decimals, row))
    return picked


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def read_values(path):
    """values.csv as {(row, corner): (value, unit, conditions)}."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="", errors="replace") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise InputError(f"{path}: the header is not row,where,value,unit")
        values = {}
        for line, fields in enumerate(reader, start=2):
            place = f"{path}:{line}"
            if len(fields) != len(header):
                raise InputError(f"{place}: {len(fields)} fields under a header of {len(header)}")
            row, where, text, unit = fields[:4]
            words = where.split()
            if not row or not words:
                raise InputError(f"{place}: no row or no corner")
            conditions = {}
            for word in words[1:]:
                key, equals, setting = word.partition("=")
                if not equals or not key:
                    raise InputError(f"{place}: cannot read '{word}' in '{where}'")
                conditions[key] = number(setting, place)
            if (row, words[0]) in values:
                raise InputError(f"{place}: a second value of {row} at {words[0]}")
            values[row, words[0]] = (number(text, place), unit, conditions)
    return values


def judge(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def shown(value, decimals, row):
    # widen a value that rounds onto the other side of its limit, so that 69.99 never reads as 70.0
    text = f"{value:.{decimals}f}"
    while judge(float(text), row) != judge(value, row) and decimals < 12:
        decimals += 1
        text = f"{value:.{decimals}f}"
    return text


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"min {row['min']:g}"
    return f"max {row['max']:g}"


def passives(corner):
    kinds = {corner["res"], corner["cap"], corner["hbt"]}
    if len(kinds) == 1:
        return corner["res"]
    return f"res {corner['res']} cap {corner['cap']} hbt {corner['hbt']}"


def build(crossings, columns, values):
    """Table lines, misses and faults (missing or mismatched values)."""
    header = [["crossing", "transistors", "passives", "vdd (V)", "temp (C)"], ["", "", "", "", ""]]
    for column, _, _, row in columns:
        header[0].append(f"{column} ({row['unit']})")
        header[1].append(limit_text(row))

    body, misses, faults = [], [], []
    for corner in crossings:
        line = [corner["name"], corner["process"], passives(corner), f"{corner['vdd']:g}", f"{corner['temp']:g}"]
        for column, name, decimals, row in columns:
            found = values.get((name, corner["name"]))
            expected = {key: float(value) for key, value in row.get("at", {}).items()}
            if found is None:
                faults.append(f"{corner['name']}: no value of {name}")
                line.append("missing")
                continue
            value, unit, conditions = found
            if unit != row["unit"]:
                faults.append(f"{corner['name']}: {name} is in {unit or 'no unit'}, the row is in {row['unit']}")
                line.append("wrong unit")
                continue
            if conditions != expected:
                faults.append(f"{corner['name']}: {name} was run at {conditions or 'the corner itself'}, the row asks {expected or 'the corner itself'}")
                line.append("wrong conditions")
                continue
            met = judge(value, row)
            if not met:
                misses.append(f"{corner['name']}: {column} {value:g} {unit} against {limit_text(row)}")
            line.append(f"{shown(value, decimals, row)} {'met' if met else 'missed'}")
        body.append(line)
    return rst(header, body), misses, faults


def rst(header, body):
    widths = [max(len(line[index]) for line in header + body) for index in range(len(header[0]))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule] + [text(line) for line in header] + [rule] + [text(line) for line in body] + [rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the crossings' values against their rows.")
    parser.add_argument("config")
    parser.add_argument("values", nargs="?")
    parser.add_argument("--root", default=".")
    parser.add_argument("--names", action="store_true", help="print the crossings' names with commas between them")
    options = parser.parse_args(argv)

    try:
        crossings, rows = read_config(options.config, options.root)
        if options.names:
            print(",".join(corner["name"] for corner in crossings))
            return 0
        if options.values is None:
            raise InputError("no values file given")
        columns = limits_of(rows)
        values = read_values(options.values)
    except InputError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    lines, misses, faults = build(crossings, columns, values)
    print("\n".join(lines))
    for fault in faults:
        print(f"crossings: {fault}", file=sys.stderr)
    for miss in misses:
        print(f"crossings: missed at {miss}", file=sys.stderr)
    if faults:
        print(f"crossings: {len(faults)} values missing or unusable", file=sys.stderr)
        return 2
    if misses:
        print(f"crossings: {len(misses)} values missed their rows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
