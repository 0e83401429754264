import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drops  # noqa: E402

CASES = ROOT / "tests" / "cases"
SHEET, CUT = {1: 0.11, 2: 0.088, 3: 0.088}, {1: 9.0, 2: 9.0}
Wire, Cut, Tap = drops.Wire, drops.Cut, drops.Tap


def test_the_typical_block_of_the_table_is_read():
    sheet, cut = drops.kit_table(CASES / "extract_corners.tech")
    assert sheet == {1: 0.11, 2: 0.088, 3: 0.088} and cut == {1: 9.0, 2: 9.0}


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the kit is not installed")
def test_the_kit_table_gives_metal2_and_via1():
    sheet, cut = drops.kit_table()
    assert sheet[2] == pytest.approx(0.088) and cut[1] == pytest.approx(9.0)


@pytest.mark.parametrize("name, message", [("extract_no_via2.tech", "via2"), ("missing.tech", "no such file")])
def test_a_short_or_missing_table_fails(name, message):
    with pytest.raises(ValueError, match=message):
        drops.kit_table(CASES / name)


def line(taps, length=100.0, width=1.0):
    """A metal3 pin at x = 0, a metal2 track of the given length and width, one via2 at the pin."""
    wires = [Wire("n", 3, 0.0, -5.0, 1.0, 5.0, True), Wire("n", 2, 0.0, -width / 2, length + 1.0, width / 2, False)]
    return wires, [Cut("n", 2, 0.5, 0.0, 1)], taps


def test_one_tap_at_the_far_end_drops_its_current_times_the_path():
    wires, cuts, taps = line([Tap("n", 100.5, 0.0, 1, -10e-6)])
    current, drop = drops.rail_drops(wires, cuts, taps, (SHEET, CUT))["n"]
    assert current == pytest.approx(10e-6)
    assert drop == pytest.approx(10e-6 * (9.0 + 0.088 * 100.0 / 1.0 + 9.0), rel=1e-6)


def test_a_wider_track_and_more_cuts_drop_less():
    wires, cuts, taps = line([Tap("n", 100.5, 0.0, 3, -10e-6)], width=2.0)
    drop = drops.rail_drops(wires, cuts, taps, (SHEET, CUT))["n"][1]
    assert drop == pytest.approx(10e-6 * (9.0 + 0.088 * 100.0 / 2.0 + 3.0), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_tap_is_found_in_either_order(order):
    taps = [Tap("n", 50.5, 0.0, 1, -20e-6), Tap("n", 100.5, 0.0, 1, -5e-6)][::order]
    wires, cuts, taps = line(taps)
    drop = drops.rail_drops(wires, cuts, taps, (SHEET, CUT))["n"][1]
    shared = 25e-6 * (9.0 + 0.088 * 50.0)
    near, far = shared + 20e-6 * 9.0, shared + 5e-6 * (0.088 * 50.0 + 9.0)
    assert near > far and drop == pytest.approx(near, rel=1e-6)


def test_a_net_with_no_pin_gives_the_spread_between_its_taps():
    wires = [Wire("m", 2, 0.0, -0.5, 40.0, 0.5, False)]
    taps = [Tap("m", 0.5, 0.0, 1, 10e-6), Tap("m", 39.5, 0.0, 1, -10e-6)]
    drop = drops.rail_drops(wires, [], taps, (SHEET, CUT))["m"][1]
    assert drop == pytest.approx(10e-6 * (9.0 + 0.088 * 39.0 + 9.0), rel=1e-6)


def test_two_wires_of_one_level_join_where_they_overlap():
    wires = [Wire("m", 3, 0.0, 0.0, 1.0, 20.0, True), Wire("m", 3, 0.0, 9.5, 30.0, 10.5, False),
             Wire("m", 2, 29.0, 9.5, 31.0, 10.5, False)]
    cuts, taps = [Cut("m", 2, 29.5, 10.0, 1)], [Tap("m", 30.5, 10.0, 1, -1e-6)]
    drop = drops.rail_drops(wires, cuts, taps, (SHEET, CUT))["m"][1]
    assert drop == pytest.approx(1e-6 * (0.088 * 29.0 + 9.0 + 0.088 * 1.0 + 9.0), rel=1e-3)


def test_a_tap_off_the_metal_fails():
    wires, cuts, _ = line([])
    with pytest.raises(ValueError, match="no metal2 under the point"):
        drops.rail_drops(wires, cuts, [Tap("n", 100.5, 3.0, 1, -1e-6)], (SHEET, CUT))


def test_a_tap_on_an_island_fails():
    wires, cuts, _ = line([])
    wires.append(Wire("n", 2, 200.0, -0.5, 210.0, 0.5, False))
    with pytest.raises(ValueError, match="not joined"):
        drops.rail_drops(wires, cuts, [Tap("n", 205.0, 0.0, 1, -1e-6)], (SHEET, CUT))
