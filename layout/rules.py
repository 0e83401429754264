import math
import sys
from pathlib import Path

import klayout.db as db

# layers (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LU.b, um
TIE_REACH = 20.0

# kit rule, layer, min space beside a line wider than width over a run above run (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0),
        (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0))],
    # TM2.bR is a recommended rule, run by the kit's deck only when recommended rules are asked for
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# spaces up to this many times the rule are measured, so that a passing figure is shown too
SHOWN_UP_TO = 5

# the disk is a polygon inside the circle, so no distance reads short. On a 1 nm grid at 20 um
# it falls short of the circle by 3 nm at most.
DISK_SIDES = 256

PLACES_SHOWN = 20


class CheckError(Exception):
    pass


def load(path, top_name):
    if not path.is_file():
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS ({error})") from None
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"no cell {top_name}")
    return layout, top


def flattened(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    corners = [2 * math.pi * k / DISK_SIDES for k in range(DISK_SIDES)]
    return db.Polygon([db.Point(math.trunc(radius * math.cos(a)), math.trunc(radius * math.sin(a))) for a in corners])


def grown(region, radius):
    # one convex piece at a time runs many times faster than Region.minkowski_sum on a tie ring
    shape = disk(radius)
    return db.Region([piece.minkowski_sum(shape, False) for piece in region.decompose_convex_to_region().each()])


def uncovered(targets, sources, radius):
    nearby = sources.interacting(targets.sized(radius))
    return targets - grown(nearby, radius)


# smallest radius in dbu at which the grown sources cover the targets, searched between near,
# which does not cover them, and far, which does
def farthest_distance(targets, sources, near, far):
    while far - near > 1:
        middle = (near + far) // 2
        left = uncovered(targets, sources, middle)
        if left.is_empty():
            far = middle
        else:
            near, targets = middle, left
    return far


def report(rule, subject, figure, limit, places):
    print(f"{rule:<7} {subject:<32} {figure:<20} limit {limit:<8} {'fail' if places else 'pass'}")
    for place in places[:PLACES_SHOWN]:
        print(f"        {place}")
    if len(places) > PLACES_SHOWN:
        print(f"        and {len(places) - PLACES_SHOWN} more")
    return not places


def check_latchup(layout, top):
    dbu = layout.dbu
    activ, psd, nsd_block, nwell, pwell_block = (
        flattened(layout, top, layer) for layer in (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK))

    # substrate is what lies outside the n-well and the p-well block, as in the kit's deck
    n_plus = activ - psd - nsd_block - nwell - pwell_block
    ties = (activ & psd) - nwell - pwell_block
    if n_plus.is_empty():
        raise CheckError("no N+ active outside an n-well")
    if ties.is_empty():
        raise CheckError("N+ active but no substrate tie")

    reach = round(TIE_REACH / dbu)
    beyond = uncovered(n_plus, ties, reach)
    if beyond.is_empty():
        farthest = farthest_distance(n_plus, ties, 0, reach)
    else:
        extent = n_plus.bbox() + ties.bbox()
        farthest = farthest_distance(beyond, ties, reach, math.ceil(math.hypot(extent.width(), extent.height())))

    places = []
    for polygon in beyond.merged().each():
        box = polygon.bbox().to_dtype(dbu)
        places.append(f"N+ over {TIE_REACH:g} um from a tie at x {box.left:.3f} to {box.right:.3f}, "
                      f"y {box.bottom:.3f} to {box.top:.3f} um")
    return report("LU.b", "farthest N+ from a tie", f"{farthest * dbu:.3f} um", f"{TIE_REACH:g} um", places)


def check_wide_spacing(layout, top, rule, layer, space, width, run):
    dbu = layout.dbu
    metal = flattened(layout, top, METALS[layer])
    subject = f"{layer} beside wider than {width:g} um"

    # an opening by half the width removes every part of width or less
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return report(rule, subject, "no wide line", f"{space:g} um", [])

    # shielding is off because the wide line's own edge, which lies on the metal's, would hide
    # it from a neighbour that is wide as well
    probe = SHOWN_UP_TO * space
    pairs = metal.separation_check(wide, round(probe / dbu), min_projection=round(run / dbu) + 1, shielded=False)
    pairs = sorted(pairs.each(), key=lambda pair: pair.distance())
    figure = f"{pairs[0].distance() * dbu:.3f} um" if pairs else f"none under {probe:g} um"

    # two wide lines give each space twice
    places = {}
    for pair in pairs:
        if pair.distance() < round(space / dbu):
            center = pair.bbox().to_dtype(dbu).center()
            places[f"space {pair.distance() * dbu:.3f} um at x {center.x:.3f} y {center.y:.3f} um"] = True
    return report(rule, subject, figure, f"{space:g} um", list(places))


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [TOP_CELL]", file=sys.stderr)
        return 2
    path = Path(arguments[0])
    top_name = arguments[1] if len(arguments) == 2 else path.stem

    try:
        layout, top = load(path, top_name)
        failed = [] if check_latchup(layout, top) else ["LU.b"]
    except CheckError as error:
        print(f"cannot check {path}: {error}")
        return 2
    failed += [rule[0] for rule in WIDE_SPACING if not check_wide_spacing(layout, top, *rule)]

    if failed:
        print(f"{top.name}: {', '.join(failed)} fail")
        return 1
    print(f"{top.name}: LU.b and wide-metal spacing pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
