import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import matching  # noqa: E402

SCRIPT = ROOT / "layout" / "folded_cascode.py"
spec = importlib.util.spec_from_file_location("folded_cascode_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

GENERATOR = ROOT / "tests" / "cases" / "make_centroid_cases.py"
CASES = ROOT / "tests" / "cases" / "centroids"


def places(sides, pitch=2.0, y=0.0):
    return [(side, i * pitch, y) for i, side in enumerate(sides)]


# centroid check

def test_abba_shares_its_centroid():
    matching.check_centroids({"pair": places("ABBA")})


@pytest.mark.parametrize("sides", ["AABB", "BBAA"])
def test_side_by_side_halves_fail(sides):
    with pytest.raises(matching.MatchError, match="do not share a centroid"):
        matching.check_centroids({"pair": places(sides)})


def test_a_shift_of_two_grid_steps_fails_and_one_passes():
    shifted = places("ABBA")
    shifted[0] = ("A", shifted[0][1] + 2 * 2 * matching.LIMIT, 0.0)
    with pytest.raises(matching.MatchError, match="do not share a centroid"):
        matching.check_centroids({"pair": shifted})
    shifted[0] = ("A", places("ABBA")[0][1] + 2 * matching.LIMIT * 0.9, 0.0)
    matching.check_centroids({"pair": shifted})


def column(sides, pitch=10.0):
    return [(side, 0.0, i * pitch) for i, side in enumerate(sides)]


def test_one_unit_a_row_checks_y():
    matching.check_centroids({"pair": column("ABBAABBA")})
    for sides in ("AABB", "BBAA"):
        with pytest.raises(matching.MatchError, match="do not share a centroid"):
            matching.check_centroids({"pair": column(sides)})


@pytest.mark.parametrize("sides", ["ABA", "AAAA", ""])
def test_unequal_or_missing_sides_fail(sides):
    with pytest.raises(matching.MatchError, match="units on side A"):
        matching.check_centroids({"pair": places(sides)})


def test_a_stack_may_hold_fewer_units_but_not_stand_aside():
    middle = places("AABBBAA")
    matching.check_centroids({"stack": middle}, unequal={"stack"})
    with pytest.raises(matching.MatchError, match="do not share a centroid"):
        matching.check_centroids({"stack": places("BBBAAAA")}, unequal={"stack"})


# grouping units by their nets

def unit(x, gate, *ends, cell="unit", y=0.0, orientation=(0, False)):
    return matching.Unit(cell, x, y, orientation, gate, frozenset(ends))


def pair_units(sides):
    drains = {"A": "da", "B": "db"}
    return [unit(i * 2.0, "g", "s", drains[side]) for i, side in enumerate(sides)]


def test_two_groups_of_one_cell_form_a_pair():
    sets, unequal = matching.matched_sets(pair_units("ABBA") + [unit(9.0, "vss", "vss")])
    assert len(sets) == 1 and not unequal
    matching.check_centroids(sets, unequal)


def test_a_unit_crossed_to_a_third_net_is_refused():
    units = pair_units("ABBA")
    units[0] = unit(0.0, "g", "s", "elsewhere")
    with pytest.raises(matching.MatchError, match="3 groups"):
        matching.matched_sets(units)


def test_a_stack_is_found_by_its_own_nets_and_checked_against_its_group():
    stack = [unit(4.0, "g", "top", "n1"), unit(6.0, "g", "n1", "n2"), unit(8.0, "g", "n2", "g")]
    group = [unit(x, "g", "d", "s") for x in (0.0, 2.0, 10.0, 12.0)]
    sets, unequal = matching.matched_sets(group + stack)
    assert list(sets) == ["unit stack on gate g"] and unequal == {"unit stack on gate g"}
    matching.check_centroids(sets, unequal)
    sets, unequal = matching.matched_sets([unit(x, "g", "d", "s") for x in (0.0, 2.0, 4.0, 6.0)] +
                                          [unit(8.0 + 2 * i, "g", *ends) for i, ends in
                                           enumerate((("top", "n1"), ("n1", "n2"), ("n2", "g")))])
    with pytest.raises(matching.MatchError, match="do not share a centroid"):
        matching.check_centroids(sets, unequal)


def test_a_turned_stack_is_refused():
    stack = [unit(4.0, "g", "top", "n1"), unit(6.0, "g", "n1", "g", orientation=(180, False))]
    group = [unit(x, "g", "d", "s") for x in (0.0, 2.0, 8.0, 10.0)]
    with pytest.raises(matching.MatchError, match="orientation"):
        matching.matched_sets(group + stack)


def test_a_lone_group_is_held_under_the_pair_that_it_feeds_in_x_alone():
    pair = pair_units("ABBA")
    tail = [unit(x, "bias", "s", "low", cell="tail", y=-10.0) for x in (1.0, 5.0)]
    sets, unequal = matching.matched_sets(pair + tail)
    name = "tail gate bias on low/s under the pair of unit"
    assert name in sets and name in unequal
    matching.check_centroids(sets, unequal)
    shifted = [unit(x + 1.0, "bias", "s", "low", cell="tail", y=-10.0) for x in (1.0, 5.0)]
    sets, unequal = matching.matched_sets(pair + shifted)
    with pytest.raises(matching.MatchError, match="do not share a centroid"):
        matching.check_centroids(sets, unequal)


# the check on a small GDS, run with $PYTHON_EXE, which has the klayout module

@pytest.fixture(scope="module")
def cases():
    subprocess.run([sys.executable, str(GENERATOR)], check=True)
    return CASES


def check_gds(case):
    python = os.environ.get("PYTHON_EXE") or "python3"
    result = subprocess.run([python, str(ROOT / "layout" / "centroids.py"), str(case), "row"],
                            capture_output=True, text=True)
    assert "Traceback" not in result.stderr, result.stderr
    return result.returncode, result.stdout


def test_the_case_places_four_units(cases):
    top = {cell.name: cell for cell in gdstk.read_gds(str(cases / "abba.gds")).cells}["row"]
    assert [reference.cell.name for reference in top.references] == ["unit"] * 4


def test_abba_on_a_gds_passes(cases):
    code, out = check_gds(cases / "abba.gds")
    assert code == 0 and "shared centroid at x 5.500 um" in out


def test_aabb_on_a_gds_fails(cases):
    code, out = check_gds(cases / "aabb.gds")
    assert code == 1 and "(2.500 against 8.500 um)" in out


def test_a_drain_crossed_on_a_gds_fails(cases):
    code, out = check_gds(cases / "crossed.gds")
    assert code == 1 and "3 units on side A against 1 on side B" in out


@pytest.mark.parametrize("name", ["garbled.gds", "missing.gds"])
def test_a_garbled_or_missing_gds_cannot_be_checked(cases, name):
    code, out = check_gds(cases / name)
    assert code == 2 and "cannot check" in out


# the arrays the script draws

def arrangement(counts, monkeypatch):
    monkeypatch.setattr(layout, "COUNTS", {**layout.COUNTS, **counts})
    return layout.arrays()


def group_centroids(rows):
    """Each matched group of each row set, at unit pitch within its rows."""
    units = []
    for name, group in rows.items():
        for index, row in enumerate(group):
            width = len(row[1])
            for position, item in enumerate(row[1]):
                drain, gate, source = item["nets"]
                units.append(matching.Unit(item["unit"], position - (width - 1) / 2, float(index), (0, False),
                                           gate, frozenset((drain, source))))
    return matching.matched_sets(units)


@pytest.mark.parametrize("counts", [
    {},
    {"input": 8, "m1p": 2, "m2p": 14, "m1n": 6},
    *[{"m2n": m2n, "m3n": n, "m3p": n} for m2n in (16, 17, 24, 31, 32) for n in (2, 3, 4, 5, 6)],
])
def test_every_matched_group_of_the_arrays_shares_its_centroid(counts, monkeypatch):
    sets, unequal = group_centroids(arrangement(counts, monkeypatch))
    assert len(sets) == 7
    matching.check_centroids(sets, unequal)


def test_the_arrays_hold_the_schematic_counts():
    counts = layout.COUNTS
    counted = {}
    for group in layout.arrays().values():
        for row in group:
            for item in row[0] + row[1]:
                if not item["dummy"]:
                    counted[item["unit"]] = counted.get(item["unit"], 0) + 1
    assert counted == {"input": 2 * counts["input"], "tail": counts["tail"], "m1p": 2 * counts["m1p"],
                       "m2p": 2 * counts["m2p"] + counts["m3p"], "m1n": 2 * counts["m1n"],
                       "m2n": counts["m2n"] + counts["m3n"], "footer": 2, "header": 1}


def test_the_unit_currents_balance_at_every_inner_net():
    into = {}
    for group in layout.arrays().values():
        for row in group:
            for item in row[0] + row[1]:
                drain, _, source = item["nets"]
                high, low = (source, drain) if layout.UNITS[item["unit"]][0] == "pmos" else (drain, source)
                into[high] = into.get(high, 0.0) - item["current"]
                into[low] = into.get(low, 0.0) + item["current"]
    ports = set(layout.ports())
    assert all(abs(current) < 1e-9 for net, current in into.items() if net not in ports)
    assert into["vdd"] == pytest.approx(-2 * (layout.CURRENTS["tail"] / 2 + layout.CURRENTS["branch"])
                                        - layout.CURRENTS["m3p"])
    assert into["vss"] == pytest.approx(layout.CURRENTS["tail"] + 2 * layout.CURRENTS["branch"]
                                        + layout.CURRENTS["m3n"])


@pytest.mark.parametrize("main, stack", [(16, 3), (17, 2), (17, 3), (31, 5), (20, 6)])
def test_centred_rows_put_both_kinds_on_one_centroid(main, stack):
    kinds = layout.centred(main, stack)
    assert kinds.count("M") == main and kinds.count("S") == stack and kinds.count("D") == (main * stack) % 2
    matching.check_centroids({"row": [("A" if kind == "M" else "B", float(i), 0.0)
                                      for i, kind in enumerate(kinds) if kind != "D"]}, unequal={"row"})


def test_trunks_from_below_exit_above_the_ones_west_of_them(monkeypatch):
    spans = {"low1": (0.0, 5.0), "low2": (0.0, 8.0), "high1": (20.0, 30.0), "other": (0.0, 30.0)}
    monkeypatch.setattr(layout, "EDGES", {"low1": "west", "low2": "west", "high1": "west"})
    order, exits = layout.trunk_order(["low1", "low2", "high1"], spans, (10.0, 18.0))
    assert order == ["low1", "low2", "high1", "other"]
    assert exits["low1"] < exits["low2"] < 14.0 < exits["high1"]

    # a west port on both sides of the gap could not leave without crossing
    monkeypatch.setattr(layout, "EDGES", {"other": "west"})
    with pytest.raises(SystemExit, match="both sides of the gap: other"):
        layout.trunk_order(["other"], spans, (10.0, 18.0))


# pins on the edges

def pinned_cell(a_pin=(0.0, 4.0, 2.0, 4.5), a_label=(1.0, 4.25), outside=False):
    cell = gdstk.Cell("pins")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=189, datatype=0))
    for net, box, at in (("vdd", (0, 6, 1, 9), (0.5, 7.5)), ("vdd", (9, 6, 10, 9), (9.5, 7.5)),
                         ("vss", (0, 0, 1, 3), (0.5, 1.5)), ("vss", (9, 0, 10, 3), (9.5, 1.5)),
                         ("a", a_pin, a_label)):
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=30, datatype=2))
        cell.add(gdstk.Label(net, at, layer=30, texttype=25))
    if outside:
        cell.add(gdstk.rectangle((-1, 0), (0, 1), layer=31, datatype=0))
    return cell


def test_pins_on_their_edges_pass(monkeypatch):
    monkeypatch.setattr(layout, "EDGES", {"a": "west"})
    layout.check_pins(pinned_cell(), ["vdd", "vss", "a"])


@pytest.mark.parametrize("change, message", [
    ({"a_pin": (0.5, 4.0, 2.0, 4.5)}, "a has no labelled pin on the west edge"),
    ({"a_label": (5.0, 5.0)}, "a has no labelled pin on the west edge"),
    ({"outside": True}, "outside the prBoundary"),
])
def test_a_pin_short_of_its_edge_or_a_shape_outside_fails(monkeypatch, change, message):
    monkeypatch.setattr(layout, "EDGES", {"a": "west"})
    with pytest.raises(SystemExit, match=message):
        layout.check_pins(pinned_cell(**change), ["vdd", "vss", "a"])


def test_a_pin_on_the_wrong_edge_fails(monkeypatch):
    monkeypatch.setattr(layout, "EDGES", {"a": "east"})
    with pytest.raises(SystemExit, match="a has no labelled pin on the east edge"):
        layout.check_pins(pinned_cell(), ["vdd", "vss", "a"])
