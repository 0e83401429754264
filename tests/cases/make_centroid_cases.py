from pathlib import Path

import gdstk

FOLDER = Path(__file__).resolve().parent / "centroids"

# typed in again rather than taken from the layout scripts, so that a wrong layer there fails the tests
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)

PITCH = 3.0
SOURCE_Y, DRAIN_Y, GATE_Y = 1.5, {"A": 2.5, "B": 3.5}, -0.8

# a row of four units, each side's drain on its own track; crossed puts the first unit's drain
# on the other side's track
CASES = {"abba": ("ABBA", False), "aabb": ("AABB", False), "crossed": ("ABBA", True)}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def unit_cell():
    """One finger: active, a gate across it and a metal1 stripe on each side."""
    cell = gdstk.Cell("unit")
    rect(cell, ACTIV, 0.0, 0.0, 2.0, 1.0)
    rect(cell, GATPOLY, 0.9, -0.2, 1.1, 1.2)
    for x in (0.3, 1.7):
        rect(cell, CONT, x - 0.08, 0.42, x + 0.08, 0.58)
        rect(cell, METAL1, x - 0.1, 0.0, x + 0.1, 1.0)
    return cell


def via(top, x, y):
    rect(top, VIA1, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(top, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def draw(sides, crossed):
    library = gdstk.Library("centroids", unit=1e-6, precision=1e-9)
    unit = unit_cell()
    library.add(unit)
    top = library.new_cell("row")
    for i, side in enumerate(sides):
        x = i * PITCH
        top.add(gdstk.Reference(unit, (x, 0.0)))

        # gate down to its track, source and drain up to theirs
        rect(top, GATPOLY, x + 0.85, GATE_Y - 0.2, x + 1.15, -0.2)
        rect(top, CONT, x + 0.92, GATE_Y - 0.08, x + 1.08, GATE_Y + 0.08)
        via(top, x + 1.0, GATE_Y)
        rect(top, METAL1, x + 0.2, 1.0, x + 0.4, SOURCE_Y)
        via(top, x + 0.3, SOURCE_Y)
        drain_side = "B" if crossed and i == 0 else side
        rect(top, METAL1, x + 1.6, 1.0, x + 1.8, DRAIN_Y[drain_side])
        via(top, x + 1.7, DRAIN_Y[drain_side])
    width = len(sides) * PITCH
    for y in (GATE_Y, SOURCE_Y, *DRAIN_Y.values()):
        rect(top, METAL2, 0.0, y - 0.15, width, y + 0.15)
    return library


def main():
    FOLDER.mkdir(exist_ok=True)
    for name, (sides, crossed) in CASES.items():
        draw(sides, crossed).write_gds(str(FOLDER / f"{name}.gds"))
    (FOLDER / "garbled.gds").write_bytes(b"not a GDS stream\n" * 8)


if __name__ == "__main__":
    main()
