import datetime
import os
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path("build/gds/folded_cascode.gds")

# schematic units: kind, w, l, ng, and the pieces that draw one unit in parallel
UNITS = {
    "input": ("nmos", 20, 2, 4, 1),
    "tail": ("nmos", 50, 4, 10, 1),
    "footer": ("nmos", 10, 0.13, 2, 1),
    "m1n": ("nmos", 9, 3, 2, 1),
    "m2n": ("nmos", 4, 2, 1, 1),
    "header": ("pmos", 40, 0.13, 8, 1),
    "m1p": ("pmos", 256, 2.5, 32, 4),
    "m2p": ("pmos", 8, 1, 2, 1),
}

# unit counts, a side for the matched pairs
COUNTS = {"input": 10, "tail": 6, "m1p": 4, "m2p": 12, "m3p": 3, "m1n": 2, "m2n": 8, "m3n": 4}

# array shapes
INPUT_ROWS = 2
M1P_COLUMNS = 4
TAIL_PER_ROW = 2
ROWS_PER_TIE = 2

PORTS = ["vdd", "vss", "inp", "inn", "out1", "ntail", "pfold", "icn", "icp", "pd_buf", "pdb"]
RAIL = {"nmos": "vss", "pmos": "vdd"}

ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA = {1: (19, 0), 2: (29, 0)}
TEXT = {2: (10, 25), 3: (30, 25)}

GRID = 0.005
CONT_SIZE, CONT_PITCH = 0.16, 0.36
VIA_SIZE, VIA_PITCH = 0.19, 0.5
PAD = 0.29
TRACK, TRACK_PITCH = 0.3, 0.6
TRUNK_PITCH = 0.8
GATE_Y = -0.35
SOURCE_Y = 0.45
DEVICE_GAP = 0.6
ROW_GAP = 0.8
TIE_HEIGHT = 0.8
RAIL_HEIGHT = 1.6
RAIL_WIDTH = 3.0
REGION_GAP = 3.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    def __init__(self):
        self.library = gdstk.Library("folded_cascode", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("folded_cascode")
        self.library.add(self.top)
        self.pieces = {}
        self.tracks = {}
        self.centroids = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA[1], x, y, VIA_SIZE)
        self.square(METAL[1], x, y, PAD)

    def track(self, net, y, x):
        self.tracks.setdefault((net, snap(y)), []).append(snap(x))


def draw_pcells(variants):
    """Draws each device variant from the kit's PCells, one at a time, and reads it back."""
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
    return {name: cells[name] for name in variants}


class Piece:
    def __init__(self, cell, kind):
        self.cell, self.kind = cell, kind
        (x0, y0), (x1, y1) = filtered(cell, ACTIV).bounding_box()
        self.width, self.height = x1 - x0, y1 - y0
        self.stripes = sorted({snap((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2)
                               for p in cell.polygons if (p.layer, p.datatype) == METAL[1]})
        self.gates = sorted({(snap(p.bounding_box()[0][0]), snap(p.bounding_box()[1][0]))
                             for p in cell.polygons if (p.layer, p.datatype) == GATPOLY})


def filtered(cell, layer):
    copy = gdstk.Cell("filtered")
    copy.add(*[p for p in cell.polygons if (p.layer, p.datatype) == layer])
    return copy


def variant(unit, dummy=False):
    kind, w, l, ng, pieces = UNITS[unit]
    finger = w / ng
    if dummy:
        return f"{kind}_w{finger:g}_l{l:g}_ng1".replace(".", "p"), (kind, finger, l, 1)
    return f"{kind}_w{w / pieces:g}_l{l:g}_ng{ng // pieces}".replace(".", "p"), (kind, w / pieces, l, ng // pieces)


def slot(unit, drain, gate, source, side=None, group=None, pieces=None):
    count = UNITS[unit][4] if pieces is None else pieces
    return {"unit": unit, "nets": (drain, gate, source), "side": side, "group": group, "pieces": count}


def dummy(unit):
    rail = RAIL[UNITS[unit][0]]
    return {"unit": unit, "nets": (rail, rail, rail), "side": None, "group": None, "pieces": 1, "dummy": True}


def abba(count):
    """Mirror-symmetric sequence of count A and count B, ABBA ABBA ... ABBA."""
    half = ["A" if i % 4 in (0, 3) else "B" for i in range(count)]
    return half + half[::-1]


def matched_rows():
    rows = {}

    # input pair, ABBA over BAAB
    pair = {"A": ("fold_n", "inn", "tail"), "B": ("fold_p", "inp", "tail")}
    columns = 2 * COUNTS["input"] // INPUT_ROWS
    rows["input"] = []
    for r in range(INPUT_ROWS):
        sides = ["A" if (c % 4 in (0, 3)) != (r % 2 == 1) else "B" for c in range(columns)]
        rows["input"].append([slot("input", *pair[s], side=s, group="input") for s in sides])

    # folding sources, pieces in ABBA over BAAB
    fold = {"A": ("fold_n", "pfold", "vdd_fold"), "B": ("fold_p", "pfold", "vdd_fold")}
    pieces = 2 * COUNTS["m1p"] * UNITS["m1p"][4]
    rows["m1p"] = []
    for r in range(pieces // M1P_COLUMNS):
        sides = ["A" if (c % 4 in (0, 3)) != (r % 2 == 1) else "B" for c in range(M1P_COLUMNS)]
        rows["m1p"].append([slot("m1p", *fold[s], side=s, group="m1p", pieces=1) for s in sides])

    # pmos cascodes with the M3p stack between their halves
    cascode = {"A": ("mir_in", "icp", "fold_n"), "B": ("out1", "icp", "fold_p")}
    sides = abba(COUNTS["m2p"])
    stack = []
    for k in range(1, COUNTS["m3p"] + 1):
        drain = "icp" if k == COUNTS["m3p"] else f"s3p{k}"
        source = "vdd_fold" if k == 1 else f"s3p{k - 1}"
        stack.append(slot("m2p", drain, "icp", source))
    row = [slot("m2p", *cascode[s], side=s, group="m2p") for s in sides]
    rows["m2p"] = [row[:len(row) // 2] + stack + row[len(row) // 2:]]

    # nmos mirror, ABBA in one row
    mirror = {"A": ("mir_in", "mir_in", "foot_mir"), "B": ("mir_out", "mir_in", "foot_mir")}
    rows["m1n"] = [[slot("m1n", *mirror[s], side=s, group="m1n") for s in abba(COUNTS["m1n"])]]

    # nmos cascodes with the M3n stack in the same row
    stack = []
    for k in range(1, COUNTS["m3n"] + 1):
        drain = "icn" if k == 1 else f"s3n{k - 1}"
        source = "foot_mir" if k == COUNTS["m3n"] else f"s3n{k}"
        stack.append(slot("m2n", drain, "icn", source))
    half = COUNTS["m2n"] // 2
    cascodes = [slot("m2n", "out1", "icn", "mir_out") for _ in range(COUNTS["m2n"])]
    rows["m2n"] = [cascodes[:half] + stack + cascodes[half:]]

    # tail
    units = [slot("tail", "tail", "ntail", "srct") for _ in range(COUNTS["tail"])]
    rows["tail"] = [units[i:i + TAIL_PER_ROW] for i in range(0, len(units), TAIL_PER_ROW)]
    return rows


def extras():
    """Switches that sit at the end of a row, outside its dummies."""
    return {
        ("tail", -1): [slot("footer", "srct", "pdb", "vss")],
        ("m1n", 0): [slot("footer", "foot_mir", "pdb", "vss")],
        ("m2p", 0): [slot("header", "vdd_fold", "pd_buf", "vdd")],
    }


def draw_row(layout, cells, slots, y, x):
    """Places one row with its active bottom at y, from x on; returns its extent and tracks."""
    placed = []
    for item in slots:
        unit = item["unit"]
        name, _ = variant(unit, item.get("dummy", False))
        for _ in range(item["pieces"]):
            piece = cells[name]
            layout.top.add(gdstk.Reference(piece.cell, (snap(x), snap(y))))
            placed.append((item, piece, x))
            if item["group"]:
                layout.centroids.setdefault(item["group"], []).append(
                    (item["side"], x + piece.width / 2, y + piece.height / 2))
            x += piece.width + DEVICE_GAP

    # one implant over the row, since the kit's own leaves notches between pieces
    kind = placed[0][1].kind
    if kind == "pmos":
        height = max(piece.height for _, piece, _ in placed)
        layout.rect(PSD, placed[0][2] - 0.18, y - 0.3, x - DEVICE_GAP + 0.18, y + height + 0.3)

    # tracks, rail first
    sd_nets, gate_nets = [RAIL[kind]], []
    for item, _, _ in placed:
        drain, gate, source = item["nets"]
        for net in (source, drain):
            if net not in sd_nets:
                sd_nets.append(net)
        if not item.get("dummy") and gate not in gate_nets:
            gate_nets.append(gate)
    sd_y = {net: y + SOURCE_Y + i * TRACK_PITCH for i, net in enumerate(sd_nets)}
    gate_y = {net: y + GATE_Y - i * TRACK_PITCH for i, net in enumerate(gate_nets)}

    for item, piece, px in placed:
        drain, gate, source = item["nets"]

        # gate bar under the fingers
        bar0, bar1 = piece.gates[0][0], piece.gates[-1][1]
        if bar1 - bar0 < 0.3:
            bar0, bar1 = (bar0 + bar1) / 2 - 0.15, (bar0 + bar1) / 2 + 0.15
        layout.rect(GATPOLY, px + bar0, y - 0.55, px + bar1, y - 0.15)
        count = int((bar1 - bar0 - 0.3) / CONT_PITCH) + 1
        first = px + (bar0 + bar1) / 2 - (count - 1) * CONT_PITCH / 2
        for i in range(count):
            layout.square(CONT, first + i * CONT_PITCH, y + GATE_Y, CONT_SIZE)
        m0, m1 = first - 0.13, first + (count - 1) * CONT_PITCH + 0.13
        layout.rect(METAL[1], m0, y - 0.48, m1, y - 0.22)

        if item.get("dummy"):
            s = px + piece.stripes[0]
            layout.rect(METAL[1], s - 0.08, y - 0.48, s + 0.08, y)
            layout.rect(METAL[1], s - 0.08, y - 0.48, m0 + 0.01, y - 0.22)
        elif gate_y[gate] == y + GATE_Y:
            count = int((m1 - m0 - PAD) / 1.0) + 1
            for i in range(count):
                gx = (m0 + m1) / 2 + (i - (count - 1) / 2) * 1.0
                layout.via1(gx, y + GATE_Y)
                layout.track(gate, y + GATE_Y, gx)
        else:
            gx = snap((m0 + m1) / 2)
            layout.rect(METAL[1], gx - PAD / 2, gate_y[gate] - PAD / 2, gx + PAD / 2, y + GATE_Y)
            layout.via1(gx, gate_y[gate])
            layout.track(gate, gate_y[gate], gx)

        # source and drain stripes up to their tracks
        for i, sx in enumerate(piece.stripes):
            net = source if i % 2 == 0 else drain
            ty = sd_y[net]
            if ty + PAD / 2 > y + piece.height:
                layout.rect(METAL[1], px + sx - 0.08, y + piece.height - 0.01, px + sx + 0.08, ty)
            layout.via1(px + sx, ty)
            layout.track(net, ty, px + sx)

    top = max(max(sd_y.values()) + TRACK / 2, y + max(p.height for _, p, _ in placed) + 0.31)
    bottom = min(min(gate_y.values(), default=y + GATE_Y) - TRACK / 2, y - 0.55)
    return bottom, top, x - DEVICE_GAP


def contacts(layout, start, end, place):
    """A contact row from start to end, centred; place maps a position to (x, y)."""
    count = int((end - start - 0.3) / CONT_PITCH) + 1
    for i in range(count):
        layout.square(CONT, *place((start + end) / 2 + (i - (count - 1) / 2) * CONT_PITCH), CONT_SIZE)


def draw_tie(layout, kind, y, x0, x1, width):
    """A tie row with its metal1 strap and a wide metal2 rail; y is the centre."""
    layout.rect(ACTIV, x0, y - TIE_HEIGHT / 2, x1, y + TIE_HEIGHT / 2)
    if kind == "ptap":
        layout.rect(PSD, x0 - 0.03, y - TIE_HEIGHT / 2 - 0.03, x1 + 0.03, y + TIE_HEIGHT / 2 + 0.03)
    contacts(layout, x0, x1, lambda x: (x, y))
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
        contacts(layout, low + 0.4, high - 0.4, lambda y: (x, y))
    layout.rect(METAL[1], x - 0.23, y0, x + 0.23, y1)


def rail_vias(layout, x0, x1, y, rows=1):
    count = int((x1 - x0 - 0.4) / VIA_PITCH) + 1
    for j in range(rows):
        for i in range(count):
            layout.square(VIA[2], (x0 + x1) / 2 + (i - (count - 1) / 2) * VIA_PITCH,
                          y + (j - (rows - 1) / 2) * VIA_PITCH, VIA_SIZE)


def chunks(rows):
    return [rows[i:i + ROWS_PER_TIE] for i in range(0, len(rows), ROWS_PER_TIE)]


def check_centroids(layout):
    for group, places in sorted(layout.centroids.items()):
        for axis in (1, 2):
            a = [p[axis] for p in places if p[0] == "A"]
            b = [p[axis] for p in places if p[0] == "B"]
            if len(a) != len(b) or abs(sum(a) / len(a) - sum(b) / len(b)) > GRID:
                raise SystemExit(f"{group}: sides A and B do not share a centroid "
                                 f"({sum(a) / len(a):.3f} against {sum(b) / len(b):.3f} um)")


def build():
    layout = Layout()
    rows = matched_rows()
    row_extras = extras()

    # device variants
    variants = {}
    for unit in UNITS:
        for is_dummy in (False, True):
            name, spec = variant(unit, is_dummy)
            variants[name] = spec
    cells = {name: Piece(cell, variants[name][0]) for name, cell in draw_pcells(variants).items()}
    for piece in cells.values():
        layout.library.add(piece.cell)

    # regions from the bottom: nmos groups, then pmos groups in one n-well
    nmos = chunks([("tail", i) for i in range(len(rows["tail"]))])
    nmos += chunks([("input", i) for i in range(len(rows["input"]))])
    nmos += [[("m1n", 0), ("m2n", 0)]]
    pmos = [[("m2p", 0)]]
    pmos += chunks([("m1p", i) for i in range(len(rows["m1p"]))])

    trunk_nets = []
    for group_rows in rows.values():
        for row in group_rows:
            for item in row:
                for net in item["nets"]:
                    if net not in trunk_nets and net not in RAIL.values():
                        trunk_nets.append(net)
    for items in row_extras.values():
        for item in items:
            for net in item["nets"]:
                if net not in trunk_nets and net not in RAIL.values():
                    trunk_nets.append(net)
    channel = RAIL_WIDTH + 1.5
    trunk_x = {net: channel + i * TRUNK_PITCH for i, net in enumerate(trunk_nets)}
    array_x = channel + len(trunk_nets) * TRUNK_PITCH + 1.5

    y = 0.0
    right = 0.0
    regions = []
    for kind, groups in (("ptap", nmos), ("ntap", pmos)):
        ties = []
        bottom = y
        y += RAIL_HEIGHT / 2
        ties.append(y)
        y += RAIL_HEIGHT / 2 + ROW_GAP
        for group in groups:
            for name, index in group:
                slots = rows[name][index]
                slots = [dummy(slots[0]["unit"])] + slots + [dummy(slots[-1]["unit"])]
                slots += row_extras.get((name, index), [])
                slots += row_extras.get((name, index - len(rows[name])), [])
                probe = Layout()
                low, high, _ = draw_row(probe, cells, slots, 0.0, array_x)
                row_bottom, row_top, end = draw_row(layout, cells, slots, y - low, array_x)
                right = max(right, end)
                y = row_top + ROW_GAP
            y += RAIL_HEIGHT / 2
            ties.append(y)
            y += RAIL_HEIGHT / 2 + ROW_GAP
        top = y - ROW_GAP
        regions.append((kind, bottom, top, ties))
        y = top + REGION_GAP

    # ties, rails and the n-well
    x1 = right + 1.5 + RAIL_WIDTH
    for kind, bottom, top, ties in regions:
        for ty in ties:
            draw_tie(layout, kind, ty, RAIL_WIDTH / 2 - TIE_HEIGHT / 2, x1 - RAIL_WIDTH / 2 + TIE_HEIGHT / 2, x1)
            rail_vias(layout, 0.0, RAIL_WIDTH, ty, rows=3)
            rail_vias(layout, x1 - RAIL_WIDTH, x1, ty, rows=3)
        for cx in (RAIL_WIDTH / 2, x1 - RAIL_WIDTH / 2):
            draw_tie_column(layout, kind, cx, ties)
        layout.rect(METAL[3], 0.0, bottom, RAIL_WIDTH, top)
        layout.rect(METAL[3], x1 - RAIL_WIDTH, bottom, x1, top)
        net = "vss" if kind == "ptap" else "vdd"
        layout.top.add(gdstk.Label(net, (RAIL_WIDTH / 2, (bottom + top) / 2), layer=TEXT[3][0],
                                   texttype=TEXT[3][1]))
        if kind == "ntap":
            layout.rect(NWELL, -1.0, bottom - 1.0, x1 + 1.0, top + 1.0)

    # tracks and trunks
    spans = {}
    for (net, ty), xs in sorted(layout.tracks.items()):
        if net in RAIL.values():
            layout.rect(METAL[2], 0.0, ty - TRACK / 2, max(xs) + 0.15, ty + TRACK / 2)
            rail_vias(layout, 0.0, RAIL_WIDTH, ty)
            continue
        tx = trunk_x[net]
        layout.rect(METAL[2], tx - 0.15, ty - TRACK / 2, max(xs) + 0.15, ty + TRACK / 2)
        layout.square(VIA[2], tx, ty, VIA_SIZE)
        spans.setdefault(net, []).append(ty)
    for net, ys in spans.items():
        y0, y1 = min(ys) - 0.15, max(ys) + 0.15
        if y1 - y0 < 1.0:
            y1 = y0 + 1.0
        layout.rect(METAL[3], trunk_x[net] - TRACK / 2, y0, trunk_x[net] + TRACK / 2, y1)
        if net in PORTS:
            layout.top.add(gdstk.Label(net, (trunk_x[net], (y0 + y1) / 2), layer=TEXT[3][0],
                                       texttype=TEXT[3][1]))

    check_centroids(layout)
    missing = [p for p in PORTS if p not in spans and p not in RAIL.values()]
    if missing:
        raise SystemExit(f"ports without metal: {' '.join(missing)}")
    return layout


def main():
    layout = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(OUTPUT), timestamp=datetime.datetime(2000, 1, 1))
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"wrote {OUTPUT}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
