import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "crossings"))

import table  # noqa: E402

CONFIG = CASES / "crossings.toml"


def run(values, capsys, config=CONFIG):
    code = table.main([str(config), str(values), "--root", str(ROOT)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def body(out):
    """The table's rows as lists of cells, header and rules left out."""
    lines = out.strip().split("\n")
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"[= ]+", line)]
    assert len(rules) == 3
    return {cells[0]: cells[1:] for cells in (re.split(r"  +", line) for line in lines[rules[1] + 1:rules[2]])}


# a known table

def test_known_table(capsys):
    code, out, err = run(CASES / "crossings_values.csv", capsys)
    assert code == 0, err
    rows = body(out)
    assert list(rows) == ["ss_bcs_hot", "ff_wcs_cold"]
    assert rows["ss_bcs_hot"] == ["ss", "bcs", "1.08", "125", "0.9015 met", "71.2 met", "74.1 met", "18.4 met", "16.21 met",
                                  "562 met", "1.87 met", "0.121 met"]
    assert rows["ff_wcs_cold"] == ["ff", "wcs", "1.08", "-40", "0.8987 met", "93.5 met", "66.3 met", "12.8 met", "9.87 met",
                                   "349 met", "2.31 met", "0.853 met"]


def test_header_carries_units_and_limits(capsys):
    _, out, _ = run(CASES / "crossings_values.csv", capsys)
    header = out.split("\n")[1:3]
    assert "dc gain (dB)" in header[0] and "power-down current (uA)" in header[0]
    assert re.search(r"0\.8955 to 0\.9045 +min 70 +min 55 +min 10 +max 20 +max 1000 +max 5 +max 1$", header[1])


# limits

def test_just_inside_and_just_outside(capsys):
    code, out, err = run(CASES / "crossings_edges.csv", capsys)
    assert code == 1
    inside, outside = body(out)["ss_bcs_hot"], body(out)["ff_wcs_cold"]
    assert inside[4] == "0.8956 met" and inside[5] == "70.0 met" and inside[8] == "19.99 met"
    assert outside[4] == "0.9046 missed" and outside[5] == "69.99 missed" and outside[8] == "20.01 missed"
    assert "missed at ff_wcs_cold: dc gain 69.99 dB against min 70" in err
    assert "3 values missed their rows" in err


@pytest.mark.parametrize("value, met", [(70.0, True), (69.999, False), (-70.0, False), (140.0, True)])
def test_min_row(value, met):
    assert table.judge(value, {"min": 70}) is met


@pytest.mark.parametrize("value, met", [(20.0, True), (20.001, False), (-25.0, True), (40.0, False)])
def test_max_row(value, met):
    assert table.judge(value, {"max": 20}) is met


def test_rounding_never_crosses_a_limit():
    assert table.shown(69.96, 1, {"min": 70}) == "69.96"
    assert table.shown(20.004, 2, {"max": 20}) == "20.004"
    assert table.shown(71.234, 1, {"min": 70}) == "71.2"


# inputs that must fail

def test_missing_value_fails(capsys):
    code, out, err = run(CASES / "crossings_missing.csv", capsys)
    assert code == 2
    assert body(out)["ff_wcs_cold"][9] == "missing"
    assert "ff_wcs_cold: no value of settling" in err


def test_garbled_file_fails(capsys):
    code, out, err = run(CASES / "crossings_garbled.csv", capsys)
    assert code == 2
    assert out == ""
    assert "'74.1.2' is not a number" in err


def test_absent_file_fails(capsys):
    code, out, err = run(CASES / "absent.csv", capsys)
    assert code == 2 and out == ""
    assert "is missing" in err


def test_powerdown_off_its_temperature_fails(capsys):
    code, out, err = run(CASES / "crossings_cold_powerdown.csv", capsys)
    assert code == 2
    assert body(out)["ff_wcs_cold"][11] == "wrong conditions"


def test_wrong_unit_fails(tmp_path, capsys):
    text = (CASES / "crossings_values.csv").read_text().replace("ss_bcs_hot,562.4,ns", "ss_bcs_hot,0.5624,us")
    (tmp_path / "values.csv").write_text(text)
    code, out, err = run(tmp_path / "values.csv", capsys)
    assert code == 2
    assert body(out)["ss_bcs_hot"][9] == "wrong unit"


def test_second_value_fails(tmp_path, capsys):
    text = (CASES / "crossings_values.csv").read_text() + "dc_gain,ss_bcs_hot,60.1,dB,schematic\n"
    (tmp_path / "values.csv").write_text(text)
    code, _, err = run(tmp_path / "values.csv", capsys)
    assert code == 2
    assert "a second value of dc_gain at ss_bcs_hot" in err


def test_unread_condition_fails(tmp_path, capsys):
    text = (CASES / "crossings_values.csv").read_text().replace("ss_bcs_hot temp=125", "ss_bcs_hot hot")
    (tmp_path / "values.csv").write_text(text)
    code, _, err = run(tmp_path / "values.csv", capsys)
    assert code == 2
    assert "cannot read 'hot'" in err


# the project's crossings

def test_crossings_configuration(capsys):
    config = ROOT / "crossings" / "crossings.toml"
    assert table.main([str(config), "--names", "--root", str(ROOT)]) == 0
    names = capsys.readouterr().out.strip().split(",")
    corners = tomllib.loads(config.read_text())["corner"]
    assert names == [corner["name"] for corner in corners]

    found = set()
    for corner in corners:
        assert corner["res"] == corner["cap"] == corner["hbt"]
        found.add((corner["process"], corner["res"], corner["vdd"], corner["temp"]))
    expected = {("ss", "bcs", 1.08, 125), ("ss", "bcs", 1.08, -40), ("ff", "wcs", 1.08, 125), ("ff", "wcs", 1.08, -40),
                ("tt", "wcs", 1.2, 25), ("tt", "bcs", 1.2, 25), ("ss", "wcs", 1.32, 125)}
    expected |= {(process, passives, 1.08, temp) for process in ("sf", "fs") for passives in ("wcs", "bcs") for temp in (125, -40)}
    assert found == expected and len(corners) == len(expected)

    _, rows = table.read_config(config, ROOT)
    columns = table.limits_of(rows)
    assert [name for _, name, _, _ in columns] == ["function", "dc_gain", "phase_margin", "gain_margin", "noise", "settling",
                                                  "wakeup", "powerdown_current"]
    assert rows["powerdown_current"]["at"] == {"temp": 125}
