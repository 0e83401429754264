import csv
import math
import sys
from pathlib import Path

ROWS = ("dc_gain", "phase_margin")

# the phase margin with wire resistance lies within this much of the capacitance-only one (deg)
MARGIN_LIMIT = 1.0


class RunError(Exception):
    pass


def read_values(path, corners):
    """Value of each row at each corner from a values.csv that signoff sim leaves."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise RunError(f"{path}: {error}") from None
    values = {}
    for number, line in enumerate(table, 2):
        try:
            value = float(line["value"])
            key = (line["row"], line["where"])
        except (KeyError, TypeError, ValueError):
            raise RunError(f"{path}, line {number}: no row, corner and value") from None
        if not math.isfinite(value):
            raise RunError(f"{path}, line {number}: {line['value']} is not a number")
        values[key] = value
    missing = [f"{row} at {corner}" for row in ROWS for corner in corners if (row, corner) not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return values


def wire_resistors(path, subckt="folded_cascode"):
    """Resistors in the subcircuit of the netlist that a run simulated."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: {error}") from None
    count, inside = 0, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and line[:1] in "Rr":
            count += 1
    return count


def compare(rc, c, corners):
    """Lines of the table, and the corners whose phase margins lie too far apart."""
    lines, far = [], []
    for corner in corners:
        shift = rc["phase_margin", corner] - c["phase_margin", corner]
        lines.append(f"{corner:<9} {rc['dc_gain', corner]:>10.2f} {c['dc_gain', corner]:>10.2f} "
                     f"{rc['phase_margin', corner]:>9.2f} {c['phase_margin', corner]:>9.2f} {shift:>+8.2f}")
        if abs(shift) > MARGIN_LIMIT:
            far.append(corner)
    return lines, far


def main(arguments):
    if len(arguments) != 4:
        print("usage: rc.py CORNER[,CORNER...] RC_VALUES C_VALUES RC_NETLIST", file=sys.stderr)
        return 2
    corners = [corner for corner in arguments[0].split(",") if corner]
    if not corners:
        print("cannot compare: no corner is named")
        return 2
    arguments = arguments[1:]
    try:
        rc, c = read_values(arguments[0], corners), read_values(arguments[1], corners)
        resistors = wire_resistors(arguments[2])
    except RunError as error:
        print(f"cannot compare: {error}")
        return 2
    if not resistors:
        print(f"cannot compare: {arguments[2]} holds no wire resistor in folded_cascode")
        return 2
    lines, far = compare(rc, c, corners)
    print(f"folded_cascode with {resistors} wire resistors")
    print(f"{'corner':<9} {'gain rc':>10} {'gain c':>10} {'pm rc':>9} {'pm c':>9} {'pm shift':>8}")
    print(f"{'':<9} {'(dB)':>10} {'(dB)':>10} {'(deg)':>9} {'(deg)':>9} {'(deg)':>8}")
    print("\n".join(lines))
    if far:
        print(f"phase margin with wire resistance more than {MARGIN_LIMIT:g} degree from the "
              f"capacitance-only one at {' '.join(far)}")
        return 1
    print(f"phase margin with wire resistance within {MARGIN_LIMIT:g} degree at {' '.join(corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
