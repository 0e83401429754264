import json
from pathlib import Path

import numpy

from sizing import spice
from sizing.acm import f
from sizing.devices import Acm, ExtractionError, extract
from sizing.unit import Unit

SERIES = (1, 2, 3, 4, 5)
SOURCE_LEVELS = (0.1, 0.2, 0.3, 0.4)
DRAIN_LEVELS = (0.2, 0.5)
PLANNED_VDS = 0.35
FLOOR = 1e-11
VGS_START = -0.3
VGS_STEP = 0.005
ITERATIONS = 50


def deck(corner, units):
    """Gate sweeps of every stack of N series units and of every unit with its source raised."""
    vdd = corner["vdd"]
    lines = spice.gate_sweep(corner, f"cascode stacks at corner {corner['name']}", vdd / 2, vdd / 2)
    probes = []
    for name, unit in units.items():
        nmos = unit.device.endswith("nmos")
        gate = "g" if nmos else "gp"

        # stacks, drain at vdd / 2 as in the gm/id tables, since a diode's drain on its gate would take
        # V_DS towards zero in weak inversion, where n is read
        for count in SERIES:
            probe = f"vs_{name}_{count}"
            nodes = [f"t_{name}_{count}_{index}" for index in range(count + 1)]
            nodes[-1] = "0" if nmos else "vdd"
            lines.append(f"{probe} dn {nodes[0]} 0" if nmos else f"{probe} {nodes[0]} dp 0")
            lines += [unit.line(f"xs_{name}_{count}_{index}", nodes[index], gate, nodes[index + 1], nodes[-1])
                      for index in range(count)]
            probes.append(f"i({probe})")

        # single units with the source raised and the drain above it, the gate swept against the bulk
        for level in SOURCE_LEVELS:
            for drain in DRAIN_LEVELS:
                tag = f"{name}_{round(level * 1000)}_{round(drain * 1000)}"
                if nmos:
                    lines += [f"vsrc_{tag} src_{tag} 0 {level}", f"vdrn_{tag} drn_{tag} 0 {level + drain}",
                              f"vc_{tag} drn_{tag} d_{tag} 0",
                              unit.line(f"xc_{tag}", f"d_{tag}", gate, f"src_{tag}", "0")]
                else:
                    lines += [f"vsrc_{tag} src_{tag} 0 {vdd - level}",
                              f"vdrn_{tag} drn_{tag} 0 {vdd - level - drain}",
                              f"vc_{tag} d_{tag} drn_{tag} 0",
                              unit.line(f"xc_{tag}", f"d_{tag}", gate, f"src_{tag}", "vdd")]
                probes.append(f"i(vc_{tag})")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"dc vg {VGS_START} {vdd} {VGS_STEP}", "wrdata stacks.dat " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines), probes


def source_key(level, drain):
    return f"{level:g}@{drain:g}"


def fit(vgs, current, phi_t, w, l, vds):
    current = numpy.abs(current)
    return extract(vgs, current, numpy.gradient(current, vgs), phi_t, w, l, vds, floor=FLOOR)


def simulate(corner, units, folder):
    """{unit: {"series": {N: Acm}, "source": {"V_SB@V_DS": Acm}}} of one corner."""
    folder = Path(folder) / corner["name"]
    (folder / "stacks.dat").unlink(missing_ok=True)
    text, probes = deck(corner, units)
    spice.run(text, folder, "stacks")
    data = spice.read_columns(folder / "stacks.dat", probes, spice.sweep_points(VGS_START, corner["vdd"], VGS_STEP))
    vgs = data[:, 0]
    phi_t = spice.thermal_voltage(corner["temp"])
    found = {}
    column = 1
    for name, unit in units.items():
        found[name] = {"series": {}, "source": {}}
        for count in SERIES:
            found[name]["series"][count] = fit(vgs, data[:, column], phi_t, unit.w, unit.l * count, corner["vdd"] / 2)
            column += 1

        # the pmos gate is vdd - v(g), so its V_SG is v(g) less the raise in both cases
        for level in SOURCE_LEVELS:
            for drain in DRAIN_LEVELS:
                found[name]["source"][source_key(level, drain)] = fit(vgs - level, data[:, column], phi_t,
                                                                      unit.w, unit.l, drain)
                column += 1
    return found


def build(out, corners, units, run_folder):
    """Write stacks.json beside the tables, from every corner."""
    path = Path(out) / "stacks.json"
    path.unlink(missing_ok=True)
    summary = {}
    for name, corner in corners.items():
        found = simulate(corner, units, run_folder)
        summary[name] = {unit: {kind: {str(key): vars(acm) for key, acm in by_key.items()}
                                for kind, by_key in parts.items()}
                         for unit, parts in found.items()}
    path.write_text(json.dumps({"units": {name: vars(unit) for name, unit in units.items()}, "corners": summary},
                               indent=1) + "\n")
    return summary


def piecewise(x, xs, ys):
    """Piecewise-linear in xs, extended along the end segments."""
    if x < xs[0]:
        first, second = 0, 1
    elif x > xs[-1]:
        first, second = -2, -1
    else:
        return float(numpy.interp(x, xs, ys))
    slope = (ys[second] - ys[first]) / (xs[second] - xs[first])
    return ys[first] + slope * (x - xs[first])


class Stacks:
    """Stacks and raised-source units as swept, read from stacks.json."""

    def __init__(self, folder):
        path = Path(folder) / "stacks.json"
        if not path.is_file():
            raise ExtractionError(f"{path} missing, run python3 -m sizing.tables first")
        summary = json.loads(path.read_text())
        self.units = {name: Unit(**unit) for name, unit in summary["units"].items()}
        self.corners = summary["corners"]

    def entry(self, corner, unit, kind, key):
        try:
            return Acm(**self.corners[corner][unit][kind][str(key)])
        except KeyError:
            raise ExtractionError(f"no {kind} sweep {key} of {unit} at corner {corner}") from None

    def gate_voltage(self, corner, unit, count, current, foot=0.0):
        """Gate of a diode of count series units carrying current, its foot at foot above the bulk."""
        stack = self.entry(corner, unit, "series", count)
        size = self.units[unit]
        level = current / (stack.isq * size.w / (size.l * count))
        return stack.vt0 + stack.n * (foot + stack.phi_t * f(level))

    def gate_source_voltage(self, corner, unit, current, source, drain=PLANNED_VDS):
        """V_GS of one unit at current, its source at source above the bulk and its V_DS at drain."""
        size = self.units[unit]

        def level_voltage(level):
            values = []
            for swept in DRAIN_LEVELS:
                acm = self.entry(corner, unit, "source", source_key(level, swept))
                values.append(acm.vt0 + acm.n * acm.phi_t * f(current / (acm.isq * size.w / size.l)))
            return piecewise(drain, DRAIN_LEVELS, values)

        return piecewise(source, SOURCE_LEVELS, [level_voltage(level) for level in SOURCE_LEVELS])

    def drain_voltage(self, corner, unit, count, diode_current, unit_current, foot=0.0, drain=PLANNED_VDS):
        """V_D1 above the foot: the cascode unit's source under a gate set by the diode of count units."""
        if not diode_current > 0 or not unit_current > 0:
            raise ExtractionError("currents must be positive")
        gate = self.gate_voltage(corner, unit, count, diode_current, foot)

        # the unit's own body effect moves its V_GS with the answer, so iterate on V_SB
        source = foot
        for _ in range(ITERATIONS):
            updated = gate - self.gate_source_voltage(corner, unit, unit_current, source, drain)
            if abs(updated - source) < 1e-7:
                return updated - foot
            source = updated
        raise ExtractionError(f"V_D1 of {unit} at {corner} did not converge")
