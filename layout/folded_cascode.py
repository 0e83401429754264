import datetime
import os
import sys
import tempfile
from pathlib import Path

import gdstk

SCHEMATIC = Path("circuits/folded_cascode.spice")
OUTPUT = Path("build/gds/folded_cascode.gds")

# schematic units: kind, w, l, ng
UNITS = {
    "input": ("nmos", 20, 2, 4),
    "tail": ("nmos", 50, 4, 10),
    "footer": ("nmos", 10, 0.13, 2),
    "m1n": ("nmos", 9, 3, 2),
    "m2n": ("nmos", 8, 4, 1),
    "header": ("pmos", 40, 0.13, 8),
    "m1p": ("pmos", 256, 2.5, 32),
    "m2p": ("pmos", 8, 1, 2),
}

# unit counts, a side for the matched pairs; M3 stacks use the M2 unit
COUNTS = {"input": 10, "tail": 6, "m1p": 4, "m2p": 12, "m3p": 4, "m1n": 4, "m2n": 16, "m3n": 4}

INPUT_ROWS = 2
TAIL_PER_ROW = 2
ROWS_PER_TIE = 2

RAIL = {"nmos": "vss", "pmos": "vdd"}

ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA = {1: (19, 0), 2: (29, 0)}
LABEL = (30, 25)

GRID = 0.005
CONT_SIZE, CONT_PITCH = 0.16, 0.36
VIA_SIZE, VIA_PITCH = 0.19, 0.5
PAD = 0.29
TRACK, TRACK_PITCH = 0.3, 0.6
TRUNK_PITCH = 0.8
GATE_Y, SOURCE_Y = -0.35, 0.45
DEVICE_GAP, ROW_GAP, REGION_GAP = 0.6, 0.8, 3.0
TIE_HEIGHT, RAIL_HEIGHT, RAIL_WIDTH = 0.8, 1.6, 3.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def ports():
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "folded_cascode"]:
            return words[2:]
    raise SystemExit(f"{SCHEMATIC}: no .subckt folded_cascode line")


class Layout:
    def __init__(self):
        self.library = gdstk.Library("folded_cascode", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("folded_cascode")
        self.tracks = {}
        self.centroids = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, net, x, y):
        self.square(VIA[1], x, y, VIA_SIZE)
        self.square(METAL[1], x, y, PAD)
        self.tracks.setdefault((net, snap(y)), []).append(snap(x))

    def contacts(self, start, end, place):
        count = int((end - start - 0.3) / CONT_PITCH) + 1
        for i in range(count):
            self.square(CONT, *place((start + end) / 2 + (i - (count - 1) / 2) * CONT_PITCH), CONT_SIZE)

    def label(self, net, x, y):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[0], texttype=LABEL[1]))


class Device:
    def __init__(self, kind, cell):
        self.kind, self.cell = kind, cell
        boxes = {layer: [] for layer in (ACTIV, METAL[1], GATPOLY)}
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) in boxes:
                boxes[polygon.layer, polygon.datatype].append(polygon.bounding_box())
        self.width = max(box[1][0] for box in boxes[ACTIV])
        self.height = max(box[1][1] for box in boxes[ACTIV])
        self.stripes = sorted({snap((box[0][0] + box[1][0]) / 2) for box in boxes[METAL[1]]})
        self.gates = sorted({(snap(box[0][0]), snap(box[1][0])) for box in boxes[GATPOLY]})


def variant(unit, dummy=False):
    kind, w, l, ng = UNITS[unit]
    if dummy:
        w, ng = w / ng, 1
    name = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    return name, (kind, w, l, ng)


def draw_pcells():
    """Draws each device variant with the kit's PCells, one at a time, and reads it back."""
    kit_python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit_python), str(kit_python / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401

    variants = dict(variant(unit, dummy) for unit in UNITS for dummy in (False, True))
    layout = pya.Layout()
    holder = layout.create_cell("holder")
    for name, (kind, w, l, ng) in variants.items():
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        cell.name = name
        holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.gds"
        layout.write(str(path))
        cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    return {name: Device(variants[name][0], cells[name]) for name in variants}


def slot(unit, drain, gate, source, side=None, group=None):
    return {"unit": unit, "nets": (drain, gate, source), "side": side, "group": group, "dummy": False}


def dummy(unit):
    rail = RAIL[UNITS[unit][0]]
    return {"unit": unit, "nets": (rail, rail, rail), "side": None, "group": None, "dummy": True}


def abba(count):
    half = ["A" if i % 4 in (0, 3) else "B" for i in range(count)]
    return half + half[::-1]


def abba_over_baab(row, columns):
    return ["A" if (c % 4 in (0, 3)) != (row % 2 == 1) else "B" for c in range(columns)]


def stack(unit, count, gate, start, end, prefix, drain_first):
    """N series units from start to end, numbered as in the schematic."""
    nodes = [start] + [f"{prefix}{k}" for k in range(1, count)] + [end]
    pairs = zip(nodes, nodes[1:])
    return [slot(unit, a, gate, b) if drain_first else slot(unit, b, gate, a) for a, b in pairs]


def arrays():
    rows = {}

    # input pair
    pair = {"A": ("fold_n", "inn", "tail"), "B": ("fold_p", "inp", "tail")}
    columns = 2 * COUNTS["input"] // INPUT_ROWS
    rows["input"] = [[slot("input", *pair[s], side=s, group="input") for s in abba_over_baab(r, columns)]
                     for r in range(INPUT_ROWS)]

    # folding sources, one unit a row
    fold = {"A": ("fold_n", "pfold", "vdd_fold"), "B": ("fold_p", "pfold", "vdd_fold")}
    rows["m1p"] = [[slot("m1p", *fold[s], side=s, group="m1p")] for s in abba(COUNTS["m1p"])]

    # pmos cascodes, M3p between their halves
    cascode = {"A": ("mir_in", "icp", "fold_n"), "B": ("out1", "icp", "fold_p")}
    row = [slot("m2p", *cascode[s], side=s, group="m2p") for s in abba(COUNTS["m2p"])]
    diode = stack("m2p", COUNTS["m3p"], "icp", "vdd_fold", "icp", "s3p", drain_first=False)
    rows["m2p"] = [row[:COUNTS["m2p"]] + diode + row[COUNTS["m2p"]:]]

    # nmos mirror
    mirror = {"A": ("mir_in", "mir_in", "foot_mir"), "B": ("mir_out", "mir_in", "foot_mir")}
    rows["m1n"] = [[slot("m1n", *mirror[s], side=s, group="m1n") for s in abba(COUNTS["m1n"])]]

    # nmos cascodes, M3n in the same row
    row = [slot("m2n", "out1", "icn", "mir_out") for _ in range(COUNTS["m2n"])]
    diode = stack("m2n", COUNTS["m3n"], "icn", "icn", "foot_mir", "s3n", drain_first=True)
    half = COUNTS["m2n"] // 2
    rows["m2n"] = [row[:half] + diode + row[half:]]

    # tail
    row = [slot("tail", "tail", "ntail", "srct") for _ in range(COUNTS["tail"])]
    rows["tail"] = [row[i:i + TAIL_PER_ROW] for i in range(0, len(row), TAIL_PER_ROW)]

    # dummies at both ends, then the power-down switches outside them
    for group in rows.values():
        for i, row in enumerate(group):
            group[i] = [dummy(row[0]["unit"])] + row + [dummy(row[-1]["unit"])]
    rows["tail"][-1].append(slot("footer", "srct", "pdb", "vss"))
    rows["m1n"][0].append(slot("footer", "foot_mir", "pdb", "vss"))
    rows["m2p"][0].append(slot("header", "vdd_fold", "pd_buf", "vdd"))
    return rows


def row_nets(row):
    """Source and drain tracks above the row, rail first, and gate tracks below it."""
    sd, gates = [RAIL[UNITS[row[0]["unit"]][0]]], []
    for item in row:
        drain, gate, source = item["nets"]
        sd += [net for net in (source, drain) if net not in sd]
        if not item["dummy"] and gate not in gates:
            gates.append(gate)
    return sd, gates


def row_offset(row):
    """Distance from the bottom of the row's metal to the bottom of its active."""
    gates = row_nets(row)[1]
    return max(0.55, -GATE_Y + (len(gates) - 1) * TRACK_PITCH + TRACK / 2)


def draw_gate(layout, item, device, px, y, gate_y):
    bar0, bar1 = device.gates[0][0], device.gates[-1][1]
    if bar1 - bar0 < 0.3:
        bar0, bar1 = (bar0 + bar1) / 2 - 0.15, (bar0 + bar1) / 2 + 0.15
    layout.rect(GATPOLY, px + bar0, y - 0.55, px + bar1, y - 0.15)
    count = int((bar1 - bar0 - 0.3) / CONT_PITCH) + 1
    first = px + (bar0 + bar1) / 2 - (count - 1) * CONT_PITCH / 2
    layout.contacts(px + bar0, px + bar1, lambda x: (x, y + GATE_Y))
    m0, m1 = first - 0.13, first + (count - 1) * CONT_PITCH + 0.13
    layout.rect(METAL[1], m0, y - 0.48, m1, y - 0.22)
    gate = item["nets"][1]

    # a dummy's gate goes to its first stripe, which is on the rail
    if item["dummy"]:
        s = px + device.stripes[0]
        layout.rect(METAL[1], s - 0.08, y - 0.48, s + 0.08, y)
        layout.rect(METAL[1], s - 0.08, y - 0.48, m0 + 0.01, y - 0.22)
    elif gate_y[gate] == y + GATE_Y:
        count = int((m1 - m0 - PAD) / 1.0) + 1
        for i in range(count):
            layout.via1(gate, (m0 + m1) / 2 + (i - (count - 1) / 2) * 1.0, y + GATE_Y)
    else:
        gx = snap((m0 + m1) / 2)
        layout.rect(METAL[1], gx - PAD / 2, gate_y[gate], gx + PAD / 2, y + GATE_Y)
        layout.via1(gate, gx, gate_y[gate])


def draw_row(layout, devices, row, bottom, x):
    """Places one row above bottom from x on; returns its top and right end."""
    y = bottom + row_offset(row)
    sd, gates = row_nets(row)
    sd_y = {net: y + SOURCE_Y + i * TRACK_PITCH for i, net in enumerate(sd)}
    gate_y = {net: y + GATE_Y - i * TRACK_PITCH for i, net in enumerate(gates)}
    start, height = x, 0.0
    for item in row:
        device = devices[variant(item["unit"], item["dummy"])[0]]
        layout.top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
        if item["group"]:
            layout.centroids.setdefault(item["group"], []).append(
                (item["side"], x + device.width / 2, y + device.height / 2))
        draw_gate(layout, item, device, x, y, gate_y)

        # stripes up to their tracks, sources on the even ones
        drain, _, source = item["nets"]
        for i, sx in enumerate(device.stripes):
            net = source if i % 2 == 0 else drain
            if sd_y[net] + PAD / 2 > y + device.height:
                layout.rect(METAL[1], x + sx - 0.08, y + device.height - 0.01, x + sx + 0.08, sd_y[net])
            layout.via1(net, x + sx, sd_y[net])
        height = max(height, device.height)
        x += device.width + DEVICE_GAP

    # one implant over a pmos row, since the kit's own leave notches between devices
    if devices[variant(row[0]["unit"])[0]].kind == "pmos":
        layout.rect(PSD, start - 0.18, y - 0.3, x - DEVICE_GAP + 0.18, y + height + 0.3)
    top = max(max(sd_y.values()) + TRACK / 2, y + height + 0.31)
    return top, x - DEVICE_GAP


def draw_tie(layout, kind, y, x0, x1, width):
    """A tie row under a wide metal2 rail; y is its centre."""
    layout.rect(ACTIV, x0, y - TIE_HEIGHT / 2, x1, y + TIE_HEIGHT / 2)
    if kind == "ptap":
        layout.rect(PSD, x0 - 0.03, y - TIE_HEIGHT / 2 - 0.03, x1 + 0.03, y + TIE_HEIGHT / 2 + 0.03)
    layout.contacts(x0, x1, lambda x: (x, y))
    layout.rect(METAL[1], x0 + 0.02, y - 0.23, x1 - 0.02, y + 0.23)
    count = int((x1 - x0 - 0.6) / VIA_PITCH) + 1
    for i in range(count):
        layout.square(VIA[1], (x0 + x1) / 2 + (i - (count - 1) / 2) * VIA_PITCH, y, VIA_SIZE)
    layout.rect(METAL[2], 0.0, y - RAIL_HEIGHT / 2, width, y + RAIL_HEIGHT / 2)


def draw_tie_column(layout, kind, x, ties):
    """A tie column joining the tie rows; its contacts stop short of theirs."""
    y0, y1 = ties[0], ties[-1]
    layout.rect(ACTIV, x - TIE_HEIGHT / 2, y0, x + TIE_HEIGHT / 2, y1)
    if kind == "ptap":
        layout.rect(PSD, x - TIE_HEIGHT / 2 - 0.03, y0 - 0.03, x + TIE_HEIGHT / 2 + 0.03, y1 + 0.03)
    for low, high in zip(ties, ties[1:]):
        layout.contacts(low + 0.4, high - 0.4, lambda y: (x, y))
    layout.rect(METAL[1], x - 0.23, y0, x + 0.23, y1)


def rail_vias(layout, x0, x1, y, rows=1):
    count = int((x1 - x0 - 0.4) / VIA_PITCH) + 1
    for j in range(rows):
        for i in range(count):
            layout.square(VIA[2], (x0 + x1) / 2 + (i - (count - 1) / 2) * VIA_PITCH,
                          y + (j - (rows - 1) / 2) * VIA_PITCH, VIA_SIZE)


def check_centroids(centroids):
    for group, places in sorted(centroids.items()):
        for axis in (1, 2):
            a = [place[axis] for place in places if place[0] == "A"]
            b = [place[axis] for place in places if place[0] == "B"]
            if not a or len(a) != len(b):
                raise SystemExit(f"{group}: {len(a)} units on side A against {len(b)} on side B")
            if abs(sum(a) / len(a) - sum(b) / len(b)) > GRID:
                raise SystemExit(f"{group}: sides A and B do not share a centroid "
                                 f"({sum(a) / len(a):.3f} against {sum(b) / len(b):.3f} um)")


def build():
    layout = Layout()
    devices = draw_pcells()
    for device in devices.values():
        layout.library.add(device.cell)
    rows = arrays()

    # nmos regions from the bottom, then pmos in one n-well, a tie row every two rows
    def grouped(*names):
        keys = [(name, i) for name in names for i in range(len(rows[name]))]
        return [keys[i:i + ROWS_PER_TIE] for i in range(0, len(keys), ROWS_PER_TIE)]
    regions = [("ptap", grouped("tail") + grouped("input") + grouped("m1n", "m2n")),
               ("ntap", grouped("m2p") + grouped("m1p"))]

    # a trunk in the channel for every port and every net on more than one track
    tracks = {}
    for group in rows.values():
        for row in group:
            sd, gates = row_nets(row)
            for net in sd + gates:
                tracks[net] = tracks.get(net, 0) + 1
    names = ports()
    trunks = [net for net in tracks if net not in RAIL.values() and (tracks[net] > 1 or net in names)]
    channel = RAIL_WIDTH + 1.5
    trunk_x = {net: channel + i * TRUNK_PITCH for i, net in enumerate(trunks)}
    array_x = channel + len(trunks) * TRUNK_PITCH + 1.5

    # rows and the tie rows between them
    y, right, spans = 0.0, 0.0, []
    for kind, groups in regions:
        ties = [y + RAIL_HEIGHT / 2]
        y += RAIL_HEIGHT + ROW_GAP
        for group in groups:
            for name, index in group:
                top, end = draw_row(layout, devices, rows[name][index], y, array_x)
                right = max(right, end)
                y = top + ROW_GAP
            ties.append(y + RAIL_HEIGHT / 2)
            y += RAIL_HEIGHT + ROW_GAP
        spans.append((kind, ties[0] - RAIL_HEIGHT / 2, ties[-1] + RAIL_HEIGHT / 2, ties))
        y += REGION_GAP - ROW_GAP

    # ties, rails and the n-well
    width = right + 1.5 + RAIL_WIDTH
    for kind, bottom, top, ties in spans:
        for ty in ties:
            draw_tie(layout, kind, ty, RAIL_WIDTH / 2 - TIE_HEIGHT / 2,
                     width - RAIL_WIDTH / 2 + TIE_HEIGHT / 2, width)
            rail_vias(layout, 0.0, RAIL_WIDTH, ty, rows=3)
            rail_vias(layout, width - RAIL_WIDTH, width, ty, rows=3)
        for x in (RAIL_WIDTH / 2, width - RAIL_WIDTH / 2):
            draw_tie_column(layout, kind, x, ties)
        layout.rect(METAL[3], 0.0, bottom, RAIL_WIDTH, top)
        layout.rect(METAL[3], width - RAIL_WIDTH, bottom, width, top)
        layout.label("vss" if kind == "ptap" else "vdd", RAIL_WIDTH / 2, (bottom + top) / 2)
        if kind == "ntap":
            layout.rect(NWELL, -1.0, bottom - 1.0, width + 1.0, top + 1.0)

    # tracks to their trunks, or to the rail on the left
    reach = {}
    for (net, ty), xs in sorted(layout.tracks.items()):
        if net in RAIL.values():
            layout.rect(METAL[2], 0.0, ty - TRACK / 2, max(xs) + 0.15, ty + TRACK / 2)
            rail_vias(layout, 0.0, RAIL_WIDTH, ty)
        elif net in trunk_x:
            layout.rect(METAL[2], trunk_x[net] - 0.15, ty - TRACK / 2, max(xs) + 0.15, ty + TRACK / 2)
            layout.square(VIA[2], trunk_x[net], ty, VIA_SIZE)
            reach.setdefault(net, []).append(ty)
        else:
            layout.rect(METAL[2], min(xs) - 0.15, ty - TRACK / 2, max(xs) + 0.15, ty + TRACK / 2)
    for net, ys in reach.items():
        y0, y1 = min(ys) - 0.15, max(ys) + 0.15
        y1 = max(y1, y0 + 1.0)
        layout.rect(METAL[3], trunk_x[net] - TRACK / 2, y0, trunk_x[net] + TRACK / 2, y1)
        if net in names:
            layout.label(net, trunk_x[net], (y0 + y1) / 2)

    check_centroids(layout.centroids)
    missing = [net for net in names if net not in reach and net not in RAIL.values()]
    if missing:
        raise SystemExit(f"ports with no metal: {' '.join(missing)}")
    return layout


def main():
    OUTPUT.unlink(missing_ok=True)
    layout = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(OUTPUT), timestamp=datetime.datetime(2000, 1, 1))
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"wrote {OUTPUT}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
