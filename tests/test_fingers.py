import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "fingers_schematic.spice"


def run(extracted):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(SCHEMATIC),
                             str(CASES / extracted), "pair"], capture_output=True, text=True)
    assert "Traceback" not in result.stderr, result.stderr
    return result.returncode, result.stdout


def test_the_schematic_counts_ng_fingers_of_each_instance():
    groups = fingers.count(fingers.transistors(SCHEMATIC, "pair"), True)
    assert groups[("sg13_lv_nmos", "bias", "vss", ("a", "tail"), 2000, 1000)] == 4
    assert groups[("sg13_lv_nmos", "bias", "vss", ("tail", "vss"), 2000, 2000)] == 2
    assert sum(groups.values()) == 10


def test_swapped_ends_count_as_one_group_and_dummies_not_at_all():
    code, out = run("fingers_extracted.spice")
    assert code == 0, out
    assert "pair: every group of 3 has its fingers" in out


def test_one_missing_finger_fails():
    code, out = run("fingers_missing_one.spice")
    assert code == 1
    assert any(line.split()[-3:] == ["4", "3", "fail"] for line in out.splitlines())


def test_a_finger_on_the_wrong_net_fails_both_groups():
    lines, wrong = fingers.compare(SCHEMATIC, CASES / "fingers_crossed.spice", "pair")
    assert {key[3] for key in wrong} == {("tail", "vss"), ("b", "vss")}


@pytest.mark.parametrize("extracted, message", [
    ("fingers_garbled.spice", "line 5: no transistor of the kit"),
    ("fingers_none.spice", "No such file"),
    ("fingers_schematic.spice", None),
])
def test_a_garbled_or_missing_netlist_fails(extracted, message):
    code, out = run(extracted)
    if message:
        assert code == 2 and "cannot count fingers" in out and message in out
    else:
        assert code == 1


def test_a_netlist_without_the_subcircuit_fails():
    with pytest.raises(fingers.NetlistError, match="no .subckt other"):
        fingers.transistors(SCHEMATIC, "other")
