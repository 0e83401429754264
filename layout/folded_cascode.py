import datetime
import os
import sys
import tempfile
from pathlib import Path

import gdstk

import drops

SCHEMATIC = Path("circuits/folded_cascode.spice")
OUTPUT = Path("build/gds/folded_cascode.gds")

# schematic units: kind, w, l, ng
UNITS = {
    "input": ("nmos", 20, 2, 4),
    "tail": ("nmos", 50, 4, 10),
    "footer": ("nmos", 20, 0.13, 4),
    "m1n": ("nmos", 9, 3, 2),
    "m2n": ("nmos", 8, 4, 1),
    "header": ("pmos", 80, 0.13, 16),
    "m1p": ("pmos", 256, 2.5, 32),
    "m2p": ("pmos", 8, 1, 2),
}

# unit counts, a side for the matched pairs; M3 stacks use the M2 unit
COUNTS = {"input": 20, "tail": 12, "m1p": 8, "m2p": 24, "m3p": 4, "m1n": 8, "m2n": 32, "m3n": 4}

# branch currents (uA), the largest over the five corners in the headroom testbench (schematic),
# rounded up: tail_ua, branch_nmos_ua, diode_pmos_ua and diode_nmos_ua, all at fast_hot
CURRENTS = {"tail": 139.5, "branch": 18.2, "m3p": 6.7, "m3n": 6.2}

INPUT_ROWS = 4
TAIL_PER_ROW = 4
M1P_PER_ROW = 2
ROWS_PER_TIE = 2

RAIL = {"nmos": "vss", "pmos": "vdd"}

# the blocks around the stage: bias and power_down to the west, the output stage to the east,
# vin and the feedback divider to the south
EDGES = {"ntail": "west", "pfold": "west", "icn": "west", "icp": "west", "pd_buf": "west", "pdb": "west",
         "out1": "east", "inp": "south", "inn": "south"}

# nets that carry a bias current are drawn as rails of these widths wherever a device draws from them
WIDE_NETS = {"vdd": 1.5, "vss": 1.5, "vdd_fold": 1.5, "srct": 1.5, "tail": 1.5, "foot_mir": 1.5, "fold_n": 1.5,
             "fold_p": 1.5, "mir_in": 0.8, "mir_out": 0.8, "out1": 0.8}
TRUNK_WIDTHS = {"vdd_fold": 2.0, "srct": 2.0, "tail": 2.0, "foot_mir": 1.5, "fold_n": 1.5, "fold_p": 1.5,
                "mir_in": 0.8, "mir_out": 0.8, "out1": 0.8}
DROP_LIMIT = 1e-3

ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA = {1: (19, 0), 2: (29, 0)}
PIN, LABEL, BOUNDARY = (30, 2), (30, 25), (189, 0)

GRID = 0.005
CONT_SIZE, CONT_PITCH = 0.16, 0.36
VIA_SIZE, VIA_PITCH, VIA_MARGIN = 0.19, 0.5, 0.05
PAD = 0.29
TRACK, TRACK_PITCH, TRACK_SPACE = 0.3, 0.6, 0.3
TRUNK_SPACE = 0.5
GATE_Y, TRACK_BOTTOM = -0.35, 0.3
DEVICE_GAP, ROW_GAP = 0.6, 0.8
TIE_HEIGHT, RAIL_HEIGHT, RAIL_WIDTH = 0.8, 1.6, 3.0
EXIT_WIDTH, EXIT_PITCH, EXIT_MARGIN, PIN_LENGTH = 0.5, 1.0, 1.0, 2.0
EAST_SPACE = 2.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def ports():
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "folded_cascode"]:
            return words[2:]
    raise SystemExit(f"{SCHEMATIC}: no .subckt folded_cascode line")


def array_count(size, pitch):
    return max(1, int((size - 2 * VIA_MARGIN - VIA_SIZE) / pitch + 1e-9) + 1)


class Layout:
    def __init__(self):
        self.library = gdstk.Library("folded_cascode", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("folded_cascode")
        self.tracks = {}
        self.wires, self.cuts, self.taps = [], [], []

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, net, level, x0, y0, x1, y1, pin=False):
        self.rect(METAL[level], x0, y0, x1, y1)
        self.wires.append(drops.Wire(net, level, snap(x0), snap(y0), snap(x1), snap(y1), pin))

    def via_array(self, net, level, x0, y0, x1, y1):
        """Fills the overlap of two wires with cuts; returns their number."""
        columns, rows = array_count(x1 - x0, VIA_PITCH), array_count(y1 - y0, VIA_PITCH)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for i in range(columns):
            for j in range(rows):
                self.square(VIA[level], cx + (i - (columns - 1) / 2) * VIA_PITCH,
                            cy + (j - (rows - 1) / 2) * VIA_PITCH, VIA_SIZE)
        self.cuts.append(drops.Cut(net, level, snap(cx), snap(cy), columns * rows))
        return columns * rows

    def via_column(self, net, x, y, size, current=0.0):
        """Via1 cuts down a stripe under a track of the given width, on one metal1 pad."""
        count = array_count(size, VIA_PITCH)
        span = (count - 1) * VIA_PITCH
        for i in range(count):
            self.square(VIA[1], x, y - span / 2 + i * VIA_PITCH, VIA_SIZE)
        self.rect(METAL[1], x - PAD / 2, y - span / 2 - PAD / 2, x + PAD / 2, y + span / 2 + PAD / 2)
        self.tracks.setdefault((net, snap(y)), ([], size))[0].append(snap(x))
        if current:
            self.taps.append(drops.Tap(net, snap(x), snap(y), count, current * 1e-6))
        return span / 2 + PAD / 2

    def contacts(self, start, end, place):
        count = int((end - start - 0.3) / CONT_PITCH) + 1
        for i in range(count):
            self.square(CONT, *place((start + end) / 2 + (i - (count - 1) / 2) * CONT_PITCH), CONT_SIZE)

    def pin(self, net, x0, y0, x1, y1):
        self.rect(PIN, x0, y0, x1, y1)
        self.top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LABEL[0], texttype=LABEL[1]))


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
    variants = dict(variant(unit, dummy) for unit in UNITS for dummy in (False, True))
    with tempfile.TemporaryDirectory() as folder:
        # the kit's library writes and removes fixed file names in the temporary folder when it
        # loads, so two drawings at once (signoff builds its faults side by side) break each
        # other; each drawing gives it a folder of its own
        tempfile.tempdir = folder
        try:
            import pya
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = None

        layout = pya.Layout()
        holder = layout.create_cell("holder")
        for name, (kind, w, l, ng) in variants.items():
            cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
            cell.name = name
            holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        path = Path(folder) / "devices.gds"
        layout.write(str(path))
        cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    return {name: Device(variants[name][0], cells[name]) for name in variants}


def unit_currents():
    """Current of one unit of each kind (uA), from the branch currents."""
    tail, branch = CURRENTS["tail"], CURRENTS["branch"]
    fold = tail / 2 + branch
    return {"input": tail / 2 / COUNTS["input"], "tail": tail / COUNTS["tail"], "m1p": fold / COUNTS["m1p"],
            "m2p": branch / COUNTS["m2p"], "m3p": CURRENTS["m3p"], "m1n": branch / COUNTS["m1n"],
            "m2n": branch / COUNTS["m2n"], "m3n": CURRENTS["m3n"], "tail_footer": tail,
            "mirror_footer": 2 * branch + CURRENTS["m3n"], "header": 2 * fold + CURRENTS["m3p"]}


def slot(unit, drain, gate, source, current, side=None, group=None):
    return {"unit": unit, "nets": (drain, gate, source), "side": side, "group": group, "dummy": False,
            "current": current}


def dummy(unit):
    rail = RAIL[UNITS[unit][0]]
    return {"unit": unit, "nets": (rail, rail, rail), "side": None, "group": None, "dummy": True, "current": 0.0}


def abba(count):
    half = ["A" if i % 4 in (0, 3) else "B" for i in range(count)]
    return half + half[::-1]


def abba_over_baab(row, columns):
    return ["A" if (c % 4 in (0, 3)) != (row % 2 == 1) else "B" for c in range(columns)]


def centred(main, stack):
    """Places main and stack units in one row so that both share a centroid: M, S, and D for a dummy."""
    if main % 2 == 0:
        return ["M"] * (main // 2) + ["S"] * stack + ["M"] * (main // 2)
    if stack % 2 == 0:
        half = ["M"] * (main // 2) + ["S"] * (stack // 2)
        return half + ["M"] + half[::-1]

    # both odd, so no mirror image holds them: a dummy takes the middle, three stack units
    # stand at -3, +1 and +2 from it, and the rest in pairs at 4 and more
    length = main + stack + 1
    middle = length // 2
    places = {middle - 3, middle + 1, middle + 2}
    for distance in range(4, 4 + (stack - 3) // 2):
        places |= {middle - distance, middle + distance}
    return ["D" if i == middle else "S" if i in places else "M" for i in range(length)]


def stack(unit, count, gate, start, end, prefix, drain_first, current):
    """N series units from start to end, numbered as in the schematic."""
    nodes = [start] + [f"{prefix}{k}" for k in range(1, count)] + [end]
    pairs = zip(nodes, nodes[1:])
    return [slot(unit, a, gate, b, current) if drain_first else slot(unit, b, gate, a, current) for a, b in pairs]


def arrays():
    """Rows of each group, each row a list of its west end (header or footer) and its core."""
    rows, current = {}, unit_currents()

    # input pair
    pair = {"A": ("fold_n", "inn", "tail"), "B": ("fold_p", "inp", "tail")}
    columns = 2 * COUNTS["input"] // INPUT_ROWS
    rows["input"] = [[slot("input", *pair[s], current["input"], side=s, group="input")
                      for s in abba_over_baab(r, columns)] for r in range(INPUT_ROWS)]

    # folding sources, one side a row in ABBA order from row to row, one unit a row where the
    # count a side leaves no such order
    # a row of both sides would run the two folding tracks side by side along it and couple them
    fold = {"A": ("fold_n", "pfold", "vdd_fold"), "B": ("fold_p", "pfold", "vdd_fold")}
    per_row = M1P_PER_ROW if COUNTS["m1p"] % (2 * M1P_PER_ROW) == 0 else 1
    rows["m1p"] = [[slot("m1p", *fold[s], current["m1p"], side=s, group="m1p") for _ in range(per_row)]
                   for s in abba(COUNTS["m1p"] // per_row)]

    # pmos cascodes, M3p between their halves
    cascode = {"A": ("mir_in", "icp", "fold_n"), "B": ("out1", "icp", "fold_p")}
    row = [slot("m2p", *cascode[s], current["m2p"], side=s, group="m2p") for s in abba(COUNTS["m2p"])]
    diode = stack("m2p", COUNTS["m3p"], "icp", "vdd_fold", "icp", "s3p", False, current["m3p"])
    rows["m2p"] = [row[:COUNTS["m2p"]] + diode + row[COUNTS["m2p"]:]]

    # nmos mirror
    mirror = {"A": ("mir_in", "mir_in", "foot_mir"), "B": ("mir_out", "mir_in", "foot_mir")}
    rows["m1n"] = [[slot("m1n", *mirror[s], current["m1n"], side=s, group="m1n") for s in abba(COUNTS["m1n"])]]

    # nmos cascodes, M3n in the same row
    cascodes = iter(slot("m2n", "out1", "icn", "mir_out", current["m2n"]) for _ in range(COUNTS["m2n"]))
    diode = iter(stack("m2n", COUNTS["m3n"], "icn", "icn", "foot_mir", "s3n", True, current["m3n"]))
    pick = {"M": cascodes, "S": diode}
    rows["m2n"] = [[next(pick[kind]) if kind in pick else dummy("m2n")
                    for kind in centred(COUNTS["m2n"], COUNTS["m3n"])]]

    # tail
    row = [slot("tail", "tail", "ntail", "srct", current["tail"]) for _ in range(COUNTS["tail"])]
    rows["tail"] = [row[i:i + TAIL_PER_ROW] for i in range(0, len(row), TAIL_PER_ROW)]

    # dummies at both ends, and the power-down switches at the west end, next to the channel
    for group in rows.values():
        for i, row in enumerate(group):
            group[i] = [[], [dummy(row[0]["unit"])] + row + [dummy(row[-1]["unit"])]]
    rows["tail"][-1][0].append(slot("footer", "srct", "pdb", "vss", current["tail_footer"]))
    rows["m1n"][0][0].append(slot("footer", "foot_mir", "pdb", "vss", current["mirror_footer"]))
    rows["m2p"][0][0].append(slot("header", "vdd_fold", "pd_buf", "vdd", current["header"]))
    return rows


def row_nets(row):
    """Source and drain tracks above the row, rail first, and gate tracks below it."""
    items = row[0] + row[1]
    sd, gates = [RAIL[UNITS[items[0]["unit"]][0]]], []
    for item in items:
        drain, gate, source = item["nets"]
        sd += [net for net in (source, drain) if net not in sd]
        if not item["dummy"] and gate not in gates:
            gates.append(gate)
    return sd, gates


def track_width(net, row):
    """A rail where a device draws current from the net, a plain track elsewhere."""
    used = any(not item["dummy"] and net in item["nets"][::2] for item in row[0] + row[1])
    return WIDE_NETS[net] if net in WIDE_NETS and used else TRACK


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

    # a one-contact bar with its via alone would fall short of the metal1 area rule
    if m1 - m0 < 0.4:
        m0, m1 = (m0 + m1) / 2 - 0.2, (m0 + m1) / 2 + 0.2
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
            layout.via_column(gate, (m0 + m1) / 2 + (i - (count - 1) / 2) * 1.0, y + GATE_Y, TRACK)
    else:
        gx = snap((m0 + m1) / 2)
        layout.rect(METAL[1], gx - PAD / 2, gate_y[gate], gx + PAD / 2, y + GATE_Y)
        layout.via_column(gate, gx, gate_y[gate], TRACK)


def core_width(devices, row):
    return sum(devices[variant(item["unit"], item["dummy"])[0]].width for item in row[1]) + \
        DEVICE_GAP * (len(row[1]) - 1)


def west_width(devices, row):
    return sum(devices[variant(item["unit"])[0]].width + DEVICE_GAP for item in row[0])


def draw_row(layout, devices, row, bottom, west, axis):
    """Places a row above bottom, its west end from west on and its core about axis; returns its top."""
    y = bottom + row_offset(row)
    sd, gates = row_nets(row)
    sd_y, level = {}, y + TRACK_BOTTOM
    for net in sd:
        size = track_width(net, row)
        sd_y[net] = (level + size / 2, size)
        level += size + TRACK_SPACE
    gate_y = {net: y + GATE_Y - i * TRACK_PITCH for i, net in enumerate(gates)}

    height = 0.0
    start = snap(axis - core_width(devices, row) / 2)
    places = [(item, west) for item in row[0]]
    for item in row[0]:
        west += devices[variant(item["unit"])[0]].width + DEVICE_GAP
    if west > start:
        raise SystemExit(f"the west end of a row runs {west - start:.2f} um into its core")
    x = start
    for item in row[1]:
        places.append((item, x))
        x += devices[variant(item["unit"], item["dummy"])[0]].width + DEVICE_GAP
    end = x - DEVICE_GAP

    for item, x in places:
        device = devices[variant(item["unit"], item["dummy"])[0]]
        layout.top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
        draw_gate(layout, item, device, x, y, gate_y)

        # stripes up to their tracks, sources on the even ones; an inner stripe carries two
        # fingers' current
        drain, _, source = item["nets"]
        fingers = len(device.stripes) - 1
        pmos = device.kind == "pmos"
        for i, sx in enumerate(device.stripes):
            net = source if i % 2 == 0 else drain
            share = item["current"] * (1 if i in (0, fingers) else 2) / fingers
            into = share if (i % 2 == 1) == pmos else -share
            ty, size = sd_y[net]
            reach = layout.via_column(net, x + sx, ty, size, into)
            if ty + reach > y + device.height:
                layout.rect(METAL[1], x + sx - 0.08, y + device.height - 0.01, x + sx + 0.08, ty + reach)
        height = max(height, device.height)

    # one implant over a pmos row, since the kit's own leave notches between devices
    if devices[variant(row[1][0]["unit"])[0]].kind == "pmos":
        layout.rect(PSD, places[0][1] - 0.18, y - 0.3, end + 0.18, y + height + 0.3)
    return max(max(ty + size / 2 for ty, size in sd_y.values()), y + height + 0.31)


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


def trunk_order(names, spans, gap):
    """Trunks in the channel from west to east: the west ports first, in an order where no exit
    crosses another port's trunk, then every other net. Returns the order and each exit's y."""
    low, high = gap
    below = [net for net in names if EDGES.get(net) == "west" and spans[net][1] < low]
    above = [net for net in names if EDGES.get(net) == "west" and spans[net][0] > high]
    stranded = [net for net in names if EDGES.get(net) == "west" and net not in below + above]
    if stranded:
        raise SystemExit(f"west ports with tracks on both sides of the gap: {' '.join(stranded)}")

    # a trunk from below exits above the ones west of it, and a trunk from above below them
    exits = {net: low + EXIT_MARGIN + i * EXIT_PITCH for i, net in enumerate(below)}
    exits |= {net: high - EXIT_MARGIN - i * EXIT_PITCH for i, net in enumerate(above)}
    return below + above + [net for net in spans if net not in below + above], exits


def build():
    layout = Layout()
    devices = draw_pcells()
    for device in devices.values():
        layout.library.add(device.cell)
    rows = arrays()
    names = ports()
    unplaced = [net for net in names if net not in RAIL.values() and net not in EDGES]
    if unplaced:
        raise SystemExit(f"ports with no edge in the floorplan: {' '.join(unplaced)}")

    # nmos regions from the bottom, then pmos in one n-well, a tie row every two rows
    def grouped(*group_names):
        keys = [(name, i) for name in group_names for i in range(len(rows[name]))]
        return [keys[i:i + ROWS_PER_TIE] for i in range(0, len(keys), ROWS_PER_TIE)]
    regions = [("ptap", grouped("tail") + grouped("input") + grouped("m1n", "m2n")),
               ("ntap", grouped("m2p") + grouped("m1p"))]

    # a trunk in the channel for every port but out1 and every net on more than one track
    tracks = {}
    for group in rows.values():
        for row in group:
            sd, gates = row_nets(row)
            for net in sd + gates:
                tracks[net] = tracks.get(net, 0) + 1
    leaving = sum(EDGES.get(net) == "west" for net in names)
    gap = 2 * EXIT_MARGIN + max(leaving - 1, 1) * EXIT_PITCH
    trunked = [net for net in tracks if net not in RAIL.values() and EDGES.get(net) != "east"
               and (tracks[net] > 1 or net in names)]
    trunk_width = {net: TRUNK_WIDTHS.get(net, TRACK) for net in trunked}
    channel = RAIL_WIDTH + 1.5
    channel_width = sum(trunk_width.values()) + TRUNK_SPACE * (len(trunked) - 1)
    west = channel + channel_width + 1.5
    widest = max(core_width(devices, row) for group in rows.values() for row in group)
    axis = snap(west + max(west_width(devices, row) for group in rows.values() for row in group) + widest / 2)

    # rows and the tie rows between them; the ports leave west through the gap between the
    # regions, where no rail runs
    y, spans, gap_span = 0.0, [], None
    for kind, groups in regions:
        if spans:
            gap_span = (y - ROW_GAP, y - ROW_GAP + gap)
            y = gap_span[1]
        ties = [y + RAIL_HEIGHT / 2]
        y += RAIL_HEIGHT + ROW_GAP
        for group in groups:
            for name, index in group:
                y = draw_row(layout, devices, rows[name][index], y, west, axis) + ROW_GAP
            ties.append(y + RAIL_HEIGHT / 2)
            y += RAIL_HEIGHT + ROW_GAP
        spans.append((kind, ties[0] - RAIL_HEIGHT / 2, ties[-1] + RAIL_HEIGHT / 2, ties))
    right = axis + widest / 2
    width = snap(right + EAST_SPACE + RAIL_WIDTH)
    east_x = snap(right + EAST_SPACE / 2)

    # the channel's trunks, west ports first
    reach = {}
    for (net, ty), (xs, size) in layout.tracks.items():
        if net in trunked:
            low, high = reach.get(net, (ty, ty))
            reach[net] = (min(low, ty - size / 2), max(high, ty + size / 2))
    order, exits = trunk_order(names, reach, gap_span)
    trunk_x, x = {}, channel
    for net in order:
        trunk_x[net] = snap(x + trunk_width[net] / 2)
        x += trunk_width[net] + TRUNK_SPACE

    # ties, rails and the n-well
    for kind, bottom, top, ties in spans:
        net = "vss" if kind == "ptap" else "vdd"
        for ty in ties:
            draw_tie(layout, kind, ty, RAIL_WIDTH / 2 - TIE_HEIGHT / 2,
                     width - RAIL_WIDTH / 2 + TIE_HEIGHT / 2, width)
            rail_vias(layout, 0.0, RAIL_WIDTH, ty, rows=3)
            rail_vias(layout, width - RAIL_WIDTH, width, ty, rows=3)
        for x in (RAIL_WIDTH / 2, width - RAIL_WIDTH / 2):
            draw_tie_column(layout, kind, x, ties)
        layout.wire(net, 3, 0.0, bottom, RAIL_WIDTH, top, pin=True)
        layout.wire(net, 3, width - RAIL_WIDTH, bottom, width, top, pin=True)
        layout.pin(net, 0.0, bottom, RAIL_WIDTH, top)
        layout.pin(net, width - RAIL_WIDTH, bottom, width, top)
        if kind == "ntap":
            layout.rect(NWELL, 0.0, bottom - 1.0, width, top + 1.0)

    # tracks to the rail on the west, to their trunk, or on their own
    for (net, ty), (xs, size) in sorted(layout.tracks.items()):
        y0, y1 = ty - size / 2, ty + size / 2
        if net in RAIL.values():
            layout.wire(net, 2, 0.0, y0, max(xs) + 0.15, y1)
            layout.via_array(net, 2, 0.0, y0, RAIL_WIDTH, y1)
        elif net in trunk_x:
            half = trunk_width[net] / 2
            layout.wire(net, 2, trunk_x[net] - half, y0, max(xs) + 0.15, y1)
            layout.via_array(net, 2, trunk_x[net] - half, y0, trunk_x[net] + half, y1)
        elif EDGES.get(net) == "east":
            half = TRUNK_WIDTHS.get(net, TRACK) / 2
            layout.wire(net, 2, min(xs) - 0.15, y0, east_x + half, y1)
            layout.via_array(net, 2, east_x - half, y0, east_x + half, y1)
            low, high = reach.get(net, (ty, ty))
            reach[net] = (min(low, y0), max(high, y1))
        else:
            layout.wire(net, 2, min(xs) - 0.15, y0, max(xs) + 0.15, y1)

    # trunks, and each port's way to its edge
    for net in order:
        low, high = reach[net]
        half = trunk_width[net] / 2
        if net in exits:
            low, high = min(low, exits[net] - EXIT_WIDTH / 2), max(high, exits[net] + EXIT_WIDTH / 2)
        if EDGES.get(net) == "south":
            low = 0.0
        layout.wire(net, 3, trunk_x[net] - half, low, trunk_x[net] + half, max(high, low + 1.0))
        if net in exits:
            ey = exits[net]
            layout.wire(net, 3, 0.0, ey - EXIT_WIDTH / 2, trunk_x[net] + half, ey + EXIT_WIDTH / 2, pin=True)
            layout.pin(net, 0.0, ey - EXIT_WIDTH / 2, PIN_LENGTH, ey + EXIT_WIDTH / 2)
        elif EDGES.get(net) == "south":
            layout.pin(net, trunk_x[net] - half, 0.0, trunk_x[net] + half, PIN_LENGTH)
    for net in [net for net in names if EDGES.get(net) == "east"]:
        if net not in reach:
            raise SystemExit(f"{net} has no track to take east")
        low, high = reach[net]
        ey = snap(sum(gap_span) / 2)
        low, high = min(low, ey - EXIT_WIDTH / 2), max(high, ey + EXIT_WIDTH / 2)
        half = TRUNK_WIDTHS.get(net, TRACK) / 2
        layout.wire(net, 3, east_x - half, low, east_x + half, high)
        layout.wire(net, 3, east_x - half, ey - EXIT_WIDTH / 2, width, ey + EXIT_WIDTH / 2, pin=True)
        layout.pin(net, width - PIN_LENGTH, ey - EXIT_WIDTH / 2, width, ey + EXIT_WIDTH / 2)

    missing = [net for net in names if net not in reach and net not in RAIL.values()]
    if missing:
        raise SystemExit(f"ports with no metal: {' '.join(missing)}")

    # the boundary holds every shape, the n-well too
    top = layout.top.bounding_box()[1][1]
    layout.rect(BOUNDARY, 0.0, 0.0, width, top)
    return layout


def check_pins(cell, names):
    """Every port has a label on a pin shape that reaches the boundary on the side that faces its
    block; vdd and vss reach both the west and the east side."""
    boundary = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == BOUNDARY]
    if len(boundary) != 1:
        raise SystemExit(f"{len(boundary)} prBoundary shapes, where one belongs")
    (left, bottom), (right, top) = boundary[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    if x0 < left - 1e-6 or y0 < bottom - 1e-6 or x1 > right + 1e-6 or y1 > top + 1e-6:
        raise SystemExit("shapes lie outside the prBoundary")
    pins = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == PIN]
    edge = {"west": lambda box: abs(box[0][0] - left) < 1e-6, "east": lambda box: abs(box[1][0] - right) < 1e-6,
            "south": lambda box: abs(box[0][1] - bottom) < 1e-6, "north": lambda box: abs(box[1][1] - top) < 1e-6}
    for net in names:
        labelled = [pin for pin in pins for label in cell.labels
                    if label.text == net and (label.layer, label.texttype) == LABEL
                    and pin[0][0] <= label.origin[0] <= pin[1][0] and pin[0][1] <= label.origin[1] <= pin[1][1]]
        for side in (("west", "east") if net in RAIL.values() else (EDGES.get(net, "none"),)):
            if not any(edge[side](pin) for pin in labelled if side in edge):
                raise SystemExit(f"{net} has no labelled pin on the {side} edge")


def check_drops(layout):
    """Prints the drop of every net that carries a bias current, and stops above the limit."""
    results = drops.rail_drops(layout.wires, layout.cuts, layout.taps)
    print(f"{'net':<10} {'current (uA)':>12} {'drop (mV)':>10}")
    for net, (current, drop) in sorted(results.items(), key=lambda item: -item[1][1]):
        print(f"{net:<10} {current * 1e6:>12.1f} {drop * 1e3:>10.3f}")
    high = [net for net, (_, drop) in results.items() if drop >= DROP_LIMIT]
    if high:
        raise SystemExit(f"drop of {DROP_LIMIT * 1e3:g} mV or more on {' '.join(sorted(high))}")
    return results


def main():
    OUTPUT.unlink(missing_ok=True)
    layout = build()
    check_pins(layout.top, ports())
    check_drops(layout)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(OUTPUT), timestamp=datetime.datetime(2000, 1, 1))

    # matched groups are checked on the written GDS, grouped by the nets that their metal reaches;
    # klayout is imported here because only $PYTHON_EXE has it
    from centroids import CheckError, MatchError, check
    try:
        check(OUTPUT, "folded_cascode")
    except (CheckError, MatchError) as error:
        OUTPUT.unlink()
        raise SystemExit(f"{OUTPUT}: {error}")
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"wrote {OUTPUT}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
