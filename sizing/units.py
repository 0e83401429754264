import re
import sys
from pathlib import Path

import numpy

from sizing import spice
from sizing.devices import DEVICES, I_F_THRESHOLD, crossing, extract, reverse_level
from sizing.tables import VGS_START, WIDTH

VGS_STEP = 0.002
JUNCTIONS = ("as", "ad", "ps", "pd", "cjs", "cjd")

# gate and junction leakage into the inner nodes of a stack bend its current below about 100 pA
FLOOR = 1e-10


def stack(device, name, units, series, l, width, gate, drain, rail):
    """N series or M parallel unit instances from drain to the source node s_name."""
    lines = []
    for unit in range(units):
        if series:
            top = drain if unit == 0 else f"{name}_{unit}"
            bottom = f"s_{name}" if unit == units - 1 else f"{name}_{unit + 1}"
        else:
            top, bottom = drain, f"s_{name}"
        lines.append(f"x{name}_{unit} {top} {gate} {bottom} {rail} {device} w={width}u l={l}u ng=1")
    return lines


def association_deck(corner, vds, lengths, series, parallel, width):
    vdd = corner["vdd"]
    title = f"series and parallel unit devices at corner {corner['name']}"
    lines = spice.gate_sweep(corner, title, vds, vdd - vds)
    probes = []
    for device in DEVICES:
        for index, l in enumerate(lengths):
            for kind, units in (("series", series), ("parallel", parallel)):
                name = f"{device[-4]}{kind[0]}{index}"
                if device.endswith("pmos"):
                    lines += stack(device, name, units, kind == "series", l, width, "gp", "dp", "vdd")
                    lines.append(f"v{name} vdd s_{name} 0")
                else:
                    lines += stack(device, name, units, kind == "series", l, width, "g", "dn", "0")
                    lines.append(f"v{name} s_{name} 0 0")

                # channel currents at the drain side, because gate leakage swamps the terminal current below 1 nA
                carriers = [0] if kind == "series" else range(units)
                probes.append((device, l, kind, [f"@n.x{name}_{unit}.n{device}[ids]" for unit in carriers]))

    vectors = [vector for *_, group in probes for vector in group]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vg {VGS_START} {vdd} {VGS_STEP}",
              "wrdata associations.dat " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines), probes


def associations(corner, folder, vds, lengths=(0.5, 2), series=8, parallel=4, width=WIDTH):
    """ACM parameters of N series and of M parallel units at one V_DS.

    Returns {(device, l): {"series": Acm, "parallel": Acm, "series_vt0": V}}. Each Acm is
    extracted from its own sweep. series_vt0 is the gate voltage at which the stack
    carries i_f = 3 of I_S/N, with I_S of the unit taken from the parallel units.
    """
    folder = Path(folder) / corner["name"]
    (folder / "associations.dat").unlink(missing_ok=True)
    deck, probes = association_deck(corner, vds, lengths, series, parallel, width)
    spice.run(deck, folder, "associations")
    rows = spice.sweep_points(VGS_START, corner["vdd"], VGS_STEP)
    vectors = [vector for *_, group in probes for vector in group]
    data = spice.read_columns(folder / "associations.dat", vectors, rows)

    phi_t = spice.thermal_voltage(corner["temp"])
    vgs = data[:, 0]
    currents = {}
    column = 1
    for device, l, kind, group in probes:
        currents[device, l, kind] = data[:, column:column + len(group)].sum(axis=1)
        column += len(group)
        if currents[device, l, kind][-1] <= 0:
            raise spice.SimulationError(f"{device} {kind} l={l} at {corner['name']}: no current at the top of the sweep")

    found = {}
    for device in DEVICES:
        for l in lengths:
            stacked = currents[device, l, "series"]
            shared = currents[device, l, "parallel"]
            result = {
                "series": extract(vgs, stacked, numpy.gradient(stacked, vgs), phi_t, width, l * series, vds, FLOOR),
                "parallel": extract(vgs, shared, numpy.gradient(shared, vgs), phi_t, width * parallel, l, vds, FLOOR),
            }
            level = result["parallel"].isq * width / (l * series) * (I_F_THRESHOLD - reverse_level(vds, phi_t))
            result["series_vt0"] = crossing(vgs, stacked, level)
            found[device, l] = result
    return found


def junctions(corner, folder, l=0.5, width=WIDTH):
    """Junction areas, perimeters and capacitances of one unit device in its operating point."""
    vdd = corner["vdd"]
    lines = [
        spice.header(corner, f"unit device junctions at corner {corner['name']}"),
        f"vdd vdd 0 {vdd}",
        f"vgn gn 0 {vdd / 2}",
        f"vgp gp 0 {vdd / 2}",
        f"vdn dn 0 {vdd / 2}",
        "vdp dp 0 0",
        f"xn dn gn 0 0 {DEVICES[0]} w={width}u l={l}u ng=1",
        f"xp dp gp vdd vdd {DEVICES[1]} w={width}u l={l}u ng=1",
        ".control",
        "op",
    ]
    for device in DEVICES:
        for quantity in JUNCTIONS:
            lines.append(f"print @n.x{device[-4]}.n{device}[{quantity}]")
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), Path(folder) / corner["name"], "junctions")

    values = {}
    for device in DEVICES:
        values[device] = {}
        for quantity in JUNCTIONS:
            name = re.escape(f"@n.x{device[-4]}.n{device}[{quantity}]")
            matches = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
            if len(matches) != 1:
                raise spice.SimulationError(f"{device} {quantity} not printed once at {corner['name']}")
            values[device][quantity] = float(matches[0])
    return values


def main(folder="build/units"):
    print(f"{'corner':10s} {'V_DS':>7s} {'device':14s} {'l/um':>5s} {'series':>8s} {'parallel':>8s} "
          f"{'diff/mV':>8s} {'at i_f=3':>9s} {'diff/mV':>8s}")
    for name, corner in spice.corners().items():
        phi_t = spice.thermal_voltage(corner["temp"])
        for label, vds in (("phi_t/2", phi_t / 2), ("vdd/2", corner["vdd"] / 2)):
            found = associations(corner, Path(folder) / label.replace("/", "_"), vds)
            for (device, l), result in found.items():
                series, parallel, matched = result["series"].vt0, result["parallel"].vt0, result["series_vt0"]
                print(f"{name:10s} {label:>7s} {device:14s} {l:5g} {series:8.4f} {parallel:8.4f} "
                      f"{(series - parallel) * 1e3:8.2f} {matched:9.4f} {(matched - parallel) * 1e3:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
