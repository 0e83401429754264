import importlib.util
from pathlib import Path

import pytest

pytest.importorskip("gdstk")

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "folded_cascode.py"
spec = importlib.util.spec_from_file_location("folded_cascode_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def places(sides, pitch=2.0, y=0.0):
    return [(side, i * pitch, y) for i, side in enumerate(sides)]


# centroid check

def test_abba_shares_its_centroid():
    layout.check_centroids({"pair": places("ABBA")})


@pytest.mark.parametrize("sides", ["AABB", "BBAA"])
def test_side_by_side_halves_fail(sides):
    with pytest.raises(SystemExit, match="do not share a centroid"):
        layout.check_centroids({"pair": places(sides)})


def test_a_shift_of_two_grid_steps_fails_and_one_passes():
    shifted = places("ABBA")
    shifted[0] = ("A", shifted[0][1] + 2 * 2 * layout.GRID, 0.0)
    with pytest.raises(SystemExit, match="do not share a centroid"):
        layout.check_centroids({"pair": shifted})
    shifted[0] = ("A", places("ABBA")[0][1] + 2 * layout.GRID * 0.9, 0.0)
    layout.check_centroids({"pair": shifted})


def column(sides, pitch=10.0):
    return [(side, 0.0, i * pitch) for i, side in enumerate(sides)]


def test_one_unit_a_row_checks_y():
    layout.check_centroids({"pair": column("ABBAABBA")})
    for sides in ("AABB", "BBAA"):
        with pytest.raises(SystemExit, match="do not share a centroid"):
            layout.check_centroids({"pair": column(sides)})


@pytest.mark.parametrize("sides", ["ABA", "AAAA", ""])
def test_unequal_or_missing_sides_fail(sides):
    with pytest.raises(SystemExit, match="units on side A"):
        layout.check_centroids({"pair": places(sides)})


# the drawn arrangement, with equal pitches

def test_every_matched_group_of_the_arrays_shares_its_centroid():
    centroids = {}
    for group in layout.arrays().values():
        for row_index, row in enumerate(group):
            for column, item in enumerate(row):
                if item["group"]:
                    centroids.setdefault((item["group"], id(group)), []).append(
                        (item["side"], column * 1.0, row_index * 1.0))
    assert {name for name, _ in centroids} == {"input", "m1p", "m2p", "m1n"}
    layout.check_centroids(centroids)


def test_the_arrays_hold_the_schematic_counts():
    counted = {}
    for group in layout.arrays().values():
        for row in group:
            for item in row:
                if not item["dummy"]:
                    counted[item["unit"]] = counted.get(item["unit"], 0) + 1
    assert counted == {"input": 20, "tail": 6, "m1p": 8, "m2p": 28, "m1n": 8, "m2n": 20, "footer": 2,
                       "header": 1}
