import os
from collections import namedtuple
from pathlib import Path

import numpy as np

# the kit's Magic extraction table, whose typical block signoff's rc extraction also uses
TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# a wire of a net on metal level, and its cuts to the level above
Wire = namedtuple("Wire", "net level x0 y0 x1 y1 pin")
Cut = namedtuple("Cut", "net level x y count")

# a device stripe that draws current from a net (A, into the net), joined to metal2 by count via1 cuts
Tap = namedtuple("Tap", "net x y count current")

JOINED = 1e-6
NEAR = 1e-6


def kit_table(path=None):
    """Sheet resistance of each metal (ohm a square) and resistance of each via cut (ohm), typical corner."""
    path = Path(path) if path else Path(os.environ["PDK_ROOT"]) / TECH
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    sheet, cut, typical = {}, {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            if sheet or cut:
                break
            typical = "()" in "".join(words[1:]).split(",")
        elif typical and len(words) == 3 and words[0] == "resist" and words[1].startswith("(allm"):
            sheet[int(words[1].split("metal")[-1])] = float(words[2]) / 1000
        elif typical and len(words) == 3 and words[0] == "contact" and words[1].startswith("via"):
            cut[int(words[1][3:])] = float(words[2]) / 1000
    missing = [f"metal{n}" for n in (1, 2, 3) if n not in sheet] + [f"via{n}" for n in (1, 2) if n not in cut]
    if missing:
        raise ValueError(f"{path}: no typical resistance for {', '.join(missing)}")
    return sheet, cut


def along(wire, x, y):
    return x if wire.x1 - wire.x0 >= wire.y1 - wire.y0 else y


def width(wire):
    return min(wire.x1 - wire.x0, wire.y1 - wire.y0)


def holds(wire, x, y):
    return wire.x0 - NEAR <= x <= wire.x1 + NEAR and wire.y0 - NEAR <= y <= wire.y1 + NEAR


def net_drop(net, wires, cuts, taps, sheet, cut):
    """Largest difference of potential (V) between the points where current enters or leaves the net."""
    nodes, resistors, points = {}, [], {index: set() for index in range(len(wires))}

    def node(key):
        return nodes.setdefault(key, len(nodes))

    def attach(level, x, y):
        for index, wire in enumerate(wires):
            if wire.level == level and holds(wire, x, y):
                place = round(along(wire, x, y), 4)
                points[index].add(place)
                return node((index, place))
        raise ValueError(f"{net}: no metal{level} under the point {x:.3f}, {y:.3f}")

    # joints where two wires of one level overlap
    for first, one in enumerate(wires):
        for second in range(first + 1, len(wires)):
            other = wires[second]
            x0, y0, x1, y1 = max(one.x0, other.x0), max(one.y0, other.y0), min(one.x1, other.x1), min(one.y1, other.y1)
            if one.level == other.level and x0 <= x1 + NEAR and y0 <= y1 + NEAR:
                x, y = (x0 + x1) / 2, (y0 + y1) / 2
                ends = []
                for index in (first, second):
                    place = round(along(wires[index], x, y), 4)
                    points[index].add(place)
                    ends.append(node((index, place)))
                resistors.append((*ends, JOINED))

    for via in cuts:
        resistors.append((attach(via.level, via.x, via.y), attach(via.level + 1, via.x, via.y), cut[via.level] / via.count))
    injected = {}
    for number, tap in enumerate(taps):
        end = node(("tap", number))
        resistors.append((end, attach(2, tap.x, tap.y), cut[1] / tap.count))
        injected[end] = injected.get(end, 0.0) + tap.current

    # each wire is cut into pieces between the points on it
    for index, wire in enumerate(wires):
        places = sorted(points[index])
        for low, high in zip(places, places[1:]):
            resistors.append((node((index, low)), node((index, high)), sheet[wire.level] * (high - low) / width(wire)))

    grounded = {number for (index, place), number in nodes.items()
                if index != "tap" and wires[index].pin}
    if not grounded:
        grounded = {min(injected)}
    reached, front = set(grounded), list(grounded)
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    while front:
        for other in neighbours.get(front.pop(), []):
            if other not in reached:
                reached.add(other)
                front.append(other)
    if set(injected) - reached:
        raise ValueError(f"{net}: a device stripe is not joined to the rest of the net")

    free = sorted(reached - grounded)
    row = {number: i for i, number in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    for a, b, resistance in resistors:
        for one, other in ((a, b), (b, a)):
            if one in row:
                conductance[row[one], row[one]] += 1 / resistance
                if other in row:
                    conductance[row[one], row[other]] -= 1 / resistance
    currents = np.zeros(len(free))
    for number, current in injected.items():
        if number in row:
            currents[row[number]] += current
    potentials = np.linalg.solve(conductance, currents) if free else np.zeros(0)
    seen = [potentials[row[number]] if number in row else 0.0 for number in injected]
    if any(wires[index].pin for index in points):
        seen.append(0.0)
    return max(seen) - min(seen)


def rail_drops(wires, cuts, taps, table=None):
    """Current (A) and drop (V) of every net that carries one."""
    sheet, cut = table or kit_table()
    results = {}
    for net in sorted({tap.net for tap in taps if tap.current}):
        mine = [wire for wire in wires if wire.net == net]
        currents = [tap.current for tap in taps if tap.net == net]
        current = max(sum(c for c in currents if c > 0), -sum(c for c in currents if c < 0))
        results[net] = (current, net_drop(net, mine, [c for c in cuts if c.net == net],
                                         [t for t in taps if t.net == net], sheet, cut))
    return results
