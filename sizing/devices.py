import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from sizing.acm import f, inverse_f

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
COLUMNS = ("vgs", "id", "gm", "gds", "gm_id", "cgg", "vth")
I_F_THRESHOLD = 3.0


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Acm:
    n: float
    isq: float
    vt0: float
    phi_t: float


def reverse_level(vds, phi_t):
    """i_r of a device at V_S = 0 whose forward level is I_F_THRESHOLD."""
    return inverse_f(f(I_F_THRESHOLD) - vds / phi_t)


def crossing(vgs, current, level):
    """Gate voltage at which the current first rises through level, interpolated in log current."""
    above = numpy.nonzero(numpy.asarray(current) >= level)[0]
    if len(above) == 0 or above[0] == 0 or current[above[0] - 1] <= 0:
        raise ExtractionError(f"{level:g} A is outside the sweep")
    upper = int(above[0])
    lower = upper - 1
    fraction = math.log(level / current[lower]) / math.log(current[upper] / current[lower])
    return float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))


def extract(vgs, current, gm, phi_t, w, l, vds, floor=0.0):
    """ACM n, I_sq and V_T0 of one gate sweep at V_S = 0 and a fixed V_DS, ignoring currents under floor."""
    vgs, current, gm = (numpy.asarray(values, dtype=float) for values in (vgs, current, gm))
    if not (len(vgs) == len(current) == len(gm)) or len(vgs) < 3:
        raise ExtractionError("sweep too short or columns of unequal length")
    if not numpy.all(numpy.isfinite(vgs + current + gm)):
        raise ExtractionError("sweep holds non-finite values")
    if numpy.any(numpy.diff(vgs) <= 0):
        raise ExtractionError("gate voltage does not rise along the sweep")
    if not vds > 0:
        raise ExtractionError(f"V_DS must be positive, not {vds}")

    # weak-inversion plateau gives n
    ratio = numpy.full(len(vgs), -numpy.inf)
    conducting = current > floor
    ratio[conducting] = gm[conducting] / current[conducting]
    peak = int(numpy.argmax(ratio))
    if peak == 0 or peak == len(vgs) - 1 or not ratio[peak] > 0:
        raise ExtractionError("the gm/ID plateau is not inside the sweep")
    if ratio[peak] * phi_t > 1.0:
        raise ExtractionError(f"gm/ID of {ratio[peak]:.4g}/V exceeds 1/phi_t")
    n = 1.0 / (ratio[peak] * phi_t)

    # gm n phi_t / I_D = 2 / (sqrt(1 + i_f) + sqrt(1 + i_r)) at i_f = 3, which is 2/3 in saturation
    reverse = reverse_level(vds, phi_t)
    target = 2.0 / (math.sqrt(1.0 + I_F_THRESHOLD) + math.sqrt(1.0 + reverse)) * ratio[peak]
    below = numpy.nonzero(ratio[peak:] < target)[0]
    if len(below) == 0:
        raise ExtractionError("the sweep ends before i_f = 3")
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (ratio[lower] - target) / (ratio[lower] - ratio[upper])

    # V_P = 0 at i_f = 3 because f(3) = 0, so V_G = V_T0 there
    vt0 = vgs[lower] + fraction * (vgs[upper] - vgs[lower])
    log_current = math.log(current[lower]) + fraction * math.log(current[upper] / current[lower])
    specific = math.exp(log_current) / (I_F_THRESHOLD - reverse)
    return Acm(n=n, isq=specific * l / w, vt0=vt0, phi_t=phi_t)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"table missing: {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ExtractionError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ExtractionError(f"{path}: unparsed row {number}") from None
        if len(row) != len(COLUMNS):
            raise ExtractionError(f"{path}: row {number} has {len(row)} fields")
        rows.append(row)
    data = numpy.array(rows)
    if len(rows) < 3 or not numpy.all(numpy.isfinite(data)):
        raise ExtractionError(f"{path}: short table or non-finite values")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def table_path(folder, corner, device, l):
    return Path(folder) / corner / f"{device}_l{l:g}.csv"


class Tables:
    """gm/ID tables and ACM parameters. Widths and lengths are in um, currents in A."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "acm.json"
        if not path.is_file():
            raise ExtractionError(f"{path} missing, run python3 -m sizing.tables first")
        summary = json.loads(path.read_text())
        self.width = summary["width"]
        self.corners = summary["corners"]
        self.parameters = summary["acm"]
        self.cache = {}

    def acm(self, device, corner, l):
        try:
            entry = self.parameters[corner][device][f"{l:g}"]
        except KeyError:
            raise ExtractionError(f"no table for {device} at corner {corner}, l = {l:g} um") from None
        return Acm(**entry)

    def table(self, device, corner, l):
        key = (device, corner, l)
        if key not in self.cache:
            self.acm(device, corner, l)
            self.cache[key] = read_table(table_path(self.folder, corner, device, l))
        return self.cache[key]

    def inversion_level(self, device, corner, w, l, current):
        return current / (self.acm(device, corner, l).isq * w / l)

    def vgs(self, device, corner, w, l, current):
        """V_GS (V_SG for the PMOS) at the table's V_DS, scaled from the unit width."""
        if not current > 0:
            raise ExtractionError(f"current must be positive, not {current}")
        table = self.table(device, corner, l)
        return crossing(table["vgs"], table["id"], current * self.width / w)

    def vsg_table(self, w, l, current, device="sg13_lv_pmos"):
        values = {corner: self.vgs(device, corner, w, l, current) for corner in self.corners}
        print(f"V_SG of {device} w={w:g} um l={l:g} um at {current * 1e6:g} uA")
        for corner, value in values.items():
            level = self.inversion_level(device, corner, w, l, current)
            print(f"  {corner:10s} {value:.4f} V   i_f {level:.3g}")
        return values


def load(build="build/tables"):
    return Tables(build)
