from pathlib import Path

import gdstk

FOLDER = Path(__file__).resolve().parent / "rules"

# typed in again rather than taken from layout/rules.py, so that a wrong layer there fails the tests
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# kit rule, layer, space, width and run of the rule (um), then the drawn wide line, its
# length, the neighbour's width and a space that only this rule forbids
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0, 0.4, 5, 0.16, 0.2),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0, 10.5, 20, 0.16, 0.3),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0, 0.49, 5, 0.2, 0.21) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0, 10.5, 20, 0.2, 0.3) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 5.5, 60, 2.0, 3.0),
]

# each case is drawn in a frame where x runs along the lines and y across them, then placed
# in one of these ways
VARIANTS = {
    "horizontal": lambda x, y: (x, y),
    "horizontal_flipped": lambda x, y: (x, -y),
    "vertical": lambda x, y: (y, x),
    "vertical_flipped": lambda x, y: (-y, x),
}


def rectangle(cell, layer, x1, y1, x2, y2, placement=VARIANTS["horizontal"]):
    cell.add(gdstk.rectangle(placement(x1, y1), placement(x2, y2), layer=layer[0], datatype=layer[1]))


def tie(cell, x1, y1, x2, y2, placement=VARIANTS["horizontal"]):
    rectangle(cell, ACTIV, x1, y1, x2, y2, placement)
    rectangle(cell, PSD, x1, y1, x2, y2, placement)


def stem(rule):
    return rule.lower().replace(".", "")


def write(name, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(FOLDER / f"{name}.gds")


# latch-up

def latchup(name, reach, placement=VARIANTS["horizontal"]):
    cell = gdstk.Cell(name)
    tie(cell, 0, 0, 2, 1, placement)
    rectangle(cell, ACTIV, 0, 1.5, 2, 1 + reach, placement)
    return cell


def latchup_cases():
    for variant, placement in VARIANTS.items():
        write(f"lub_inside_{variant}", latchup(f"lub_inside_{variant}", 19.99, placement))
        write(f"lub_outside_{variant}", latchup(f"lub_outside_{variant}", 20.01, placement))

    # far corner 14.1 and 14.15 um along both axes, 19.94 and 20.01 um away
    for name, corner in (("lub_diagonal_inside", 14.1), ("lub_diagonal_outside", 14.15)):
        cell = gdstk.Cell(name)
        tie(cell, -1, -1, 0, 0)
        rectangle(cell, ACTIV, 10, 10, corner, corner)
        write(name, cell)

    # N+ 12 um away on one side of a tie, 17 um on the other
    for name, variant in (("lub_worst_above", "horizontal"), ("lub_worst_below", "horizontal_flipped")):
        placement = VARIANTS[variant]
        cell = gdstk.Cell(name)
        tie(cell, 0, 0, 2, 1, placement)
        rectangle(cell, ACTIV, 0, -12, 2, -0.5, placement)
        rectangle(cell, ACTIV, 0, 1.5, 2, 18, placement)
        write(name, cell)

    # N+ 30 um out, but inside an n-well
    cell = gdstk.Cell("lub_nwell_n_plus")
    tie(cell, 0, 0, 1, 2)
    rectangle(cell, ACTIV, 1.5, 0, 6, 2)
    rectangle(cell, ACTIV, 28, 0, 31, 2)
    rectangle(cell, NWELL, 27, -1, 32, 3)
    write("lub_nwell_n_plus", cell)

    # P+ in an n-well beside N+ that is 30 um from the real tie
    cell = gdstk.Cell("lub_nwell_p_plus")
    tie(cell, 0, 0, 1, 2)
    rectangle(cell, ACTIV, 1.5, 0, 31, 2)
    tie(cell, 33, 0, 34, 2)
    rectangle(cell, NWELL, 32, -1, 35, 3)
    write("lub_nwell_p_plus", cell)

    # active 30 um out under an nSD block and N+ 30 um out in a p-well block
    cell = gdstk.Cell("lub_blocks")
    tie(cell, 0, 0, 1, 2)
    rectangle(cell, ACTIV, 1.5, 0, 6, 2)
    rectangle(cell, ACTIV, 28, 0, 31, 2)
    rectangle(cell, NSD_BLOCK, 27, -1, 32, 3)
    rectangle(cell, ACTIV, 0, 28, 2, 31)
    rectangle(cell, PWELL_BLOCK, -1, 27, 3, 32)
    write("lub_blocks", cell)

    # a tie in a p-well block beside N+ that is 30 um from the real tie
    cell = gdstk.Cell("lub_pwell_block_tie")
    tie(cell, 0, 0, 1, 2)
    rectangle(cell, ACTIV, 1.5, 0, 31, 2)
    tie(cell, 32, 0, 33, 2)
    rectangle(cell, PWELL_BLOCK, 31.5, -1, 34, 3)
    write("lub_pwell_block_tie", cell)

    # ties and N+ in subcells, as kit PCells are placed: 19.5 um with both ties, 38 with one
    tie_cell = gdstk.Cell("tie")
    tie(tie_cell, 0, 0, 1, 2)
    device = gdstk.Cell("device")
    rectangle(device, ACTIV, 0, 0, 37, 2)
    top = gdstk.Cell("lub_subcells")
    top.add(gdstk.Reference(tie_cell, (0, 0)), gdstk.Reference(tie_cell, (40, 0)), gdstk.Reference(device, (2, 0)))
    write("lub_subcells", top, tie_cell, device)

    cell = gdstk.Cell("no_n_plus")
    tie(cell, 0, 0, 1, 2)
    write("no_n_plus", cell)

    cell = gdstk.Cell("no_tie")
    rectangle(cell, ACTIV, 0, 0, 2, 2)
    tie(cell, 4, 0, 5, 2)
    rectangle(cell, NWELL, 3, -1, 6, 3)
    write("no_tie", cell)


# wide-metal spacing: the wide line along x with its lower edge on y = 0, the neighbour above

def spacing_cell(name):
    cell = gdstk.Cell(name)
    tie(cell, 3, -40, 4, -38)
    rectangle(cell, ACTIV, 0, -40, 2, -38)
    return cell


def spacing(name, layer, width, length, neighbour, space, run=None, placement=VARIANTS["horizontal"]):
    cell = spacing_cell(name)
    rectangle(cell, METALS[layer], 0, 0, length, width, placement)
    rectangle(cell, METALS[layer], 0, width + space, run or length, width + space + neighbour, placement)
    write(name, cell)


def spacing_cases():
    for rule, layer, space, width, run, drawn, length, neighbour, forbidden in SPACING_RULES:
        name = stem(rule)
        for variant, placement in VARIANTS.items():
            spacing(f"{name}_inside_{variant}", layer, drawn, length, neighbour, space, placement=placement)
            spacing(f"{name}_outside_{variant}", layer, drawn, length, neighbour, space - 0.005, placement=placement)

        # the rule starts above its width and its run
        spacing(f"{name}_width_at_limit", layer, width, length, neighbour, forbidden)
        spacing(f"{name}_width_over_limit", layer, width + 0.005, length, neighbour, forbidden)
        spacing(f"{name}_run_at_limit", layer, drawn, length, neighbour, forbidden, run=run)
        spacing(f"{name}_run_over_limit", layer, drawn, length, neighbour, forbidden, run=run + 0.005)

    # two wide lines
    spacing("m1e_both_wide_inside", "Metal1", 0.4, 5, 0.4, 0.22)
    spacing("m1e_both_wide_outside", "Metal1", 0.4, 5, 0.4, 0.215)
    spacing("m2f_both_wide_outside", "Metal2", 10.5, 20, 10.5, 0.595)

    # neighbours 0.25 and 0.3 um away on the two sides of one wide line
    for name, variant in (("m1e_smallest_above", "horizontal"), ("m1e_smallest_below", "horizontal_flipped")):
        placement = VARIANTS[variant]
        cell = spacing_cell(name)
        rectangle(cell, METALS["Metal1"], 0, 0, 5, 0.5, placement)
        rectangle(cell, METALS["Metal1"], 0, 0.75, 5, 0.91, placement)
        rectangle(cell, METALS["Metal1"], 0, -0.46, 5, -0.3, placement)
        write(name, cell)


# top cell and unreadable files

def file_cases():
    # two top cells: the one named as the file is clean, spare fails LU.b
    write("named_top", latchup("named_top", 10), latchup("spare", 25))
    write("wrong_top", latchup("elsewhere", 10))
    write("empty_cell", gdstk.Cell("empty_cell"))
    write("no_cells")

    (FOLDER / "empty_file.gds").write_bytes(b"")
    (FOLDER / "garbled.gds").write_bytes(b"HEADER 600\nBGNLIB\nthis is not a stream file\n")
    whole = (FOLDER / "m1e_inside_horizontal.gds").read_bytes()
    (FOLDER / "truncated.gds").write_bytes(whole[: len(whole) // 2])


if __name__ == "__main__":
    FOLDER.mkdir(exist_ok=True)
    for stale in FOLDER.glob("*.gds"):
        stale.unlink()
    latchup_cases()
    spacing_cases()
    file_cases()
