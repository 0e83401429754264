import sys
from pathlib import Path

import klayout.db as db

from matching import MatchError, Unit, check_centroids, matched_sets
from rules import CheckError, load

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0)]
VIAS = [(19, 0), (29, 0)]
PIN, LABEL = (30, 2), (30, 25)


def read_units(path, top_name):
    """Every transistor placed in the top cell, with the nets that its gate and stripes reach."""
    layout, top = load(Path(path), top_name)

    # each device's active, gate fingers and metal1 stripes, in the top cell's um
    placed = []
    for instance in top.each_inst():
        cell = instance.cell
        active, gates, stripes = (
            [box.transformed(instance.dcplx_trans) for box in boxes_in(layout, cell, layer)]
            for layer in (ACTIV, GATPOLY, METALS[0]))
        if not active or not gates:
            continue
        whole = db.DBox()
        for box in active:
            whole += box
        trans = instance.dcplx_trans
        placed.append((cell.name, whole.center(), (trans.angle, trans.is_mirror()), gates, stripes))
    if not placed:
        raise CheckError("no transistor is placed in the top cell")

    # nets of the flattened layout, with source and drain split by the gates
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in
             (("activ", ACTIV), ("poly", GATPOLY), ("cont", CONT), ("m1", METALS[0]), ("via1", VIAS[0]),
              ("m2", METALS[1]), ("via2", VIAS[1]), ("m3", METALS[2]), ("pin", PIN))}
    diffusion = layer["activ"] - layer["poly"]
    l2n.register(diffusion, "diffusion")
    labels = l2n.make_text_layer(layout.layer(*LABEL), "labels")
    for name in ("poly", "cont", "m1", "via1", "m2", "via2", "m3", "pin"):
        l2n.connect(layer[name])
    l2n.connect(diffusion)
    for low, high in (("poly", "cont"), ("cont", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"),
                      ("via2", "m3"), ("m3", "pin")):
        l2n.connect(layer[low], layer[high])
    l2n.connect(diffusion, layer["cont"])
    l2n.connect(layer["m3"], labels)
    l2n.extract_netlist()

    def net(name, point):
        found = l2n.probe_net(layer[name], point)
        if found is None:
            raise CheckError(f"no net on {name} at {point.x:.3f}, {point.y:.3f}")
        return found.expanded_name()

    units = []
    for name, centre, orientation, gates, stripes in placed:
        gate_nets = {net("poly", box.center()) for box in gates}
        if len(gate_nets) != 1:
            raise CheckError(f"{name} at {centre.x:.3f}, {centre.y:.3f}: its gate fingers reach {len(gate_nets)} nets")
        ends = frozenset(net("m1", box.center()) for box in stripes)
        units.append(Unit(name, round(centre.x, 4), round(centre.y, 4), orientation, gate_nets.pop(), ends))
    return units


def boxes_in(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()]


def check(path, top_name):
    """Prints each matched set's centroid; raises on the first that is not shared."""
    sets, unequal = matched_sets(read_units(path, top_name))
    if not sets:
        raise CheckError("no matched group")
    check_centroids(sets, unequal)
    for name, places in sorted(sets.items()):
        a = [place for place in places if place[0] == "A"]
        print(f"shared centroid at x {sum(p[1] for p in a) / len(a):.3f} um: {name}")
    return sets


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: centroids.py LAYOUT.gds [TOP_CELL]", file=sys.stderr)
        return 2
    path = Path(arguments[0])
    if not path.is_file():
        print(f"cannot check {path}: no such file")
        return 2
    try:
        check(path, arguments[1] if len(arguments) == 2 else path.stem)
    except CheckError as error:
        print(f"cannot check {path}: {error}")
        return 2
    except MatchError as error:
        print(f"{path}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
