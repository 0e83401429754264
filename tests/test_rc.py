import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(rc, c="rc_capacitance.csv", netlist="rc_netlist.spice", corners="tt,fast_hot"):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rc.py"), corners, str(CASES / rc),
                             str(CASES / c), str(CASES / netlist)], capture_output=True, text=True)
    assert "Traceback" not in result.stderr, result.stderr
    return result.returncode, result.stdout


def test_margins_within_a_degree_pass_and_the_shift_keeps_its_sign():
    code, out = run("rc_with_wires.csv")
    assert code == 0, out
    assert "folded_cascode with 2 wire resistors" in out
    assert "tt             90.34      90.29     74.20     74.69    -0.49" in out
    assert "fast_hot       75.96      75.99     67.00     67.12    -0.12" in out


@pytest.mark.parametrize("rc, c", [("rc_margin_lost.csv", "rc_capacitance.csv"),
                                   ("rc_capacitance.csv", "rc_margin_lost.csv")])
def test_a_margin_more_than_a_degree_away_fails_in_either_order(rc, c):
    code, out = run(rc, c)
    assert code == 1 and "more than 1 degree" in out and "at fast_hot" in out


@pytest.mark.parametrize("rc, netlist, message", [
    ("rc_missing.csv", "rc_netlist.spice", "no phase_margin at fast_hot"),
    ("rc_not_number.csv", "rc_netlist.spice", "nan is not a number"),
    ("rc_garbled.csv", "rc_netlist.spice", "no row, corner and value"),
    ("rc_none.csv", "rc_netlist.spice", "No such file"),
    ("rc_with_wires.csv", "rc_netlist_no_wires.spice", "holds no wire resistor"),
])
def test_a_missing_or_garbled_run_cannot_be_compared(rc, netlist, message):
    code, out = run(rc, netlist=netlist)
    assert code == 2 and "cannot compare" in out and message in out


@pytest.mark.parametrize("corners, message", [
    ("tt,fast,fast_hot", "no dc_gain at fast, phase_margin at fast"),
    (",", "no corner is named"),
])
def test_a_corner_named_but_not_run_cannot_be_compared(corners, message):
    code, out = run("rc_with_wires.csv", corners=corners)
    assert code == 2 and "cannot compare" in out and message in out
