import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))

from table import InputError, judge, load_toml, number, shown  # noqa: E402

# row: parameter, condition, decimals shown
PARAMETERS = {
    "function_tt": ("Output voltage", "vin = 0.6 V, 10 pF load, after wake-up", 4),
    "function": ("Output voltage", "vin = 0.6 V, 10 pF load, after wake-up", 4),
    "noise": ("Input noise", "integrated from 1 kHz to 1 MHz, input-referred, divider included", 2),
    "noise_stretch": ("Input noise", "integrated from 1 kHz to 1 MHz, input-referred, divider included", 2),
    "dc_gain": ("Open-loop DC gain", "feedback divider as load", 1),
    "phase_margin": ("Phase margin", "10 pF load", 1),
    "gain_margin": ("Gain margin", "10 pF load", 1),
    "settling": ("Settling time", "100 mV input step, output within 0.1 % of its step", 0),
    "wakeup": ("Wake-up time", "release of pd to vout within 0.1 % of final", 2),
    "offset_sigma": ("Output offset", "untrimmed, vout - 1.5 vin", 2),
    "supply_current": ("Supply current", "vdd, bench bias excluded", 3),
    "powerdown_current": ("Power-down current", "vdd and ibias pins together, pd high", 3),
    "psrr_stretch": ("Supply rejection", "100 kHz", 1),
    "model_noise": ("Model noise error", "integrated input noise, model against transistors", 2),
    "no_bias_vout": ("Output voltage without bias", "ibias pin open, pd low, highest over the run", 4),
    "no_bias_supply": ("Supply current without bias", "ibias pin open, pd low", 3),
    "late_bias": ("Start on late bias", "bench current arriving 2 us after release of pd, to vout within "
                  "0.1 % of final", 2),
}

HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"


class Config(NamedTuple):
    name: str
    corners: list
    rows: dict
    benches: set
    limits: str


def read_config(path, root):
    """The configuration's name, its corners, rows and benches along its includes, and the file of its rows."""
    top = load_toml(path)
    name = top.get("name", Path(path).stem)
    corners, files, benches = [], [], set()
    table, here, seen = top, path, {Path(path).resolve()}
    while True:
        corners += [corner["name"] for corner in table.get("corner", [])]
        benches |= {bench["name"] for bench in table.get("bench", [])}
        files.append((here, table.get("spec", [])))
        if "include" not in table:
            break
        here = table["include"]
        included = Path(root) / here
        if included.resolve() in seen:
            raise InputError(f"{included} is included twice")
        seen.add(included.resolve())
        table = load_toml(included)

    # the specification's rows first, then the project's own
    rows, limits = {}, None
    for here, found in reversed(files):
        for row in found:
            rows[row["name"]] = row
            limits = limits or here
    if not rows:
        raise InputError(f"{path} has no rows")
    if TYPICAL not in corners:
        raise InputError(f"{path} has no corner {TYPICAL}")
    for row in rows:
        if row not in PARAMETERS:
            raise InputError(f"row {row} of {path} has no parameter name in doc/characteristics.py")
    return Config(name, corners, rows, benches, limits)


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    keys = []
    for line in path.read_text(errors="replace").splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def is_pending(keys, config_name, row):
    return any(fnmatch.fnmatchcase(f"{config_name}:spec:{row}", key) for key in keys)


def parse_where(where, place):
    """'fast temp=125, sigma of 30 samples' as (corner, conditions, statistic)."""
    head, comma, tail = where.partition(",")
    words = head.split()
    if not words:
        raise InputError(f"{place}: no corner in '{where}'")
    conditions = []
    for word in words[1:]:
        key, equals, setting = word.partition("=")
        if not equals or not key:
            raise InputError(f"{place}: cannot read '{word}' in '{where}'")
        conditions.append((key, number(setting, place)))
    statistic = None
    if comma:
        match = re.fullmatch(r"(\S+) of (\d+) samples", tail.strip())
        if not match:
            raise InputError(f"{place}: cannot read '{tail.strip()}' in '{where}'")
        statistic = (match.group(1), int(match.group(2)))
    return words[0], tuple(sorted(conditions)), statistic


def read_values(path, corners, rows):
    """values.csv as {row: [(corner, conditions, statistic, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    values = {}
    seen = set()
    with open(path, newline="", errors="replace") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != HEADER:
            raise InputError(f"{path}: the header is not {','.join(HEADER)}")
        for line, fields in enumerate(reader, start=2):
            place = f"{path}:{line}"
            if len(fields) != len(HEADER):
                raise InputError(f"{place}: {len(fields)} fields under a header of {len(HEADER)}")
            row, where, text, unit, netlist = (field.strip() for field in fields)
            if row not in rows:
                raise InputError(f"{place}: unknown row '{row}'")
            if not netlist:
                raise InputError(f"{place}: no netlist")
            corner, conditions, statistic = parse_where(where, place)
            if corner not in corners:
                raise InputError(f"{place}: unknown corner '{corner}'")
            if (row, corner, conditions) in seen:
                raise InputError(f"{place}: a second value of {row} at '{where}'")
            seen.add((row, corner, conditions))

            spec = rows[row]
            if unit != spec.get("unit"):
                raise InputError(f"{place}: {row} is in {unit or 'no unit'}, its row is in {spec.get('unit')}")
            wanted = spec.get("statistic")
            if (statistic and statistic[0]) != wanted:
                raise InputError(f"{place}: {row} is given as '{where}', its row asks {wanted or 'a plain value'}")
            values.setdefault(row, []).append((corner, conditions, statistic, number(text, place)))
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        raise InputError(f"row {row['name']} has neither min nor max")
    if row.get("stretch"):
        text += ", stretch"
    return text


def condition_text(key, value):
    if key == "temp":
        return f"{value:g} C"
    if key == "vdd":
        return f"vdd {value:g} V"
    return f"{key} {value:g}"


def scope(found, everywhere, order):
    """Where a row ran, when that is not every corner of the run."""
    places = sorted({(corner, conditions) for corner, conditions, _, _ in found}, key=lambda place: order.index(place[0]))
    if all(not conditions for _, conditions in places) and [corner for corner, _ in places] == everywhere:
        return []
    words = []
    for corner, conditions in places:
        if conditions:
            corner += " at " + ", ".join(condition_text(key, value) for key, value in conditions)
        words.append(corner)
    return [", ".join(words) + " only"]


def line_of(name, row, found, everywhere, order, pending, built, source, run):
    parameter, condition, decimals = PARAMETERS[name]
    if row["figure"].split(".")[0] == "model":
        source = f"model against the {source}"
    limit = limit_text(row)

    if not found:
        words = "not met" if built else "not built"
        return [parameter, condition, words, words, words, row["unit"], f"{limit}, pending", source, run]

    statistics = {statistic for _, _, statistic, _ in found}
    if len(statistics) > 1:
        raise InputError(f"{name} mixes values of different samples")
    statistic = statistics.pop()
    details = [condition]
    if statistic:
        details.append(f"{statistic[0]} of {statistic[1]} samples")
    details += scope(found, everywhere, order)

    numbers = [value for _, _, _, value in found]
    typical = [value for corner, conditions, _, value in found if corner == TYPICAL and not conditions]
    if len(typical) > 1:
        raise InputError(f"{name} has {len(typical)} values at {TYPICAL}, and the table holds one")
    cells = [shown(min(numbers), decimals, row), shown(typical[0], decimals, row) if typical else "",
             shown(max(numbers), decimals, row)]
    if not all(judge(value, row) for value in numbers):
        limit += ", missed"
        if pending:
            limit += ", pending"
    return [parameter, ", ".join(details)] + cells + [row["unit"], limit, source, run]


def build(config, values, pending_keys, source, run):
    ran = {corner for found in values.values() for corner, conditions, _, _ in found if not conditions}
    everywhere = [corner for corner in config.corners if corner in ran]

    lines = []
    for row_name, row in config.rows.items():
        found = values.get(row_name, [])
        pending = is_pending(pending_keys, config.name, row_name)
        if not found and not pending:
            raise InputError(f"no value of row {row_name}, which is not pending")
        built = row["figure"].split(".")[0] in config.benches
        lines.append(line_of(row_name, row, found, everywhere, config.corners, pending, built, source, run))
    return everywhere, lines


def rst(values_path, limits_path, everywhere, lines):
    header = ["Parameter", "Condition", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Source", "Run"]
    text = [
        f".. generated by doc/characteristics.py from {values_path} and {limits_path}, do not edit by hand",
        "",
        ".. list-table:: Electrical characteristics" + (f" over {', '.join(everywhere)}" if everywhere else ""),
        "   :header-rows: 1",
        "",
    ]
    for cells in [header] + lines:
        for index, cell in enumerate(cells):
            lead = "   * - " if index == 0 else "     - "
            text.append((lead + cell).rstrip())
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of electrical characteristics.")
    parser.add_argument("values")
    parser.add_argument("--source", required=True, help="netlists of the run, for example 'extracted first stage'")
    parser.add_argument("--run", required=True, help="the run that wrote the values")
    parser.add_argument("--config", default="signoff/nonquil.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/characteristics.rst")
    options = parser.parse_args(argv)

    try:
        if not options.source.strip() or not options.run.strip():
            raise InputError("the source and the run must be named")
        config = read_config(options.config, options.root)
        pending_keys = read_pending(options.pending)
        values = read_values(options.values, config.corners, config.rows)
        everywhere, lines = build(config, values, pending_keys, options.source.strip(), options.run.strip())
        text = rst(options.values, config.limits, everywhere, lines)
    except InputError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 2

    Path(options.out).write_text(text)
    print(f"wrote {options.out}, {len(lines)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
