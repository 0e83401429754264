import functools
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rules_cases.py"
CASES = ROOT / "tests" / "cases" / "rules"

spec = importlib.util.spec_from_file_location("make_rules_cases", GENERATOR)
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

VARIANTS = list(generator.VARIANTS)
SPACING = {rule: rest for rule, *rest in generator.SPACING_RULES}
stem = generator.stem

ROW = re.compile(r"^(?P<rule>\S+) .*?(?P<figure>\d+\.\d+ um|none under \S+ um|no wide line)\s+"
                 r"limit \S+ um\s+(?P<verdict>pass|fail)$")
SPACE_PLACE = re.compile(r"^\s+space (?P<space>\S+) um at x (?P<x>\S+) y (?P<y>\S+) um$")
TIE_PLACE = re.compile(r"^\s+N\+ over 20 um from a tie at x (\S+) to (\S+), y (\S+) to (\S+) um$")


def place(variant, x, y):
    return generator.VARIANTS[variant](x, y)


@pytest.fixture(scope="module", autouse=True)
def cases():
    subprocess.run([sys.executable, str(GENERATOR)], check=True)


@functools.cache
def run_rules(case, top=None):
    python = os.environ.get("PYTHON_EXE") or "python3"
    command = [python, str(SCRIPT), str(CASES / f"{case}.gds")] + ([top] if top else [])
    result = subprocess.run(command, capture_output=True, text=True)
    assert "Traceback" not in result.stderr, result.stderr
    return result.returncode, result.stdout


def figures(out):
    rows = {}
    for line in out.splitlines():
        match = ROW.match(line)
        if match:
            figure = match["figure"]
            value = float(figure.split()[0]) if figure[0].isdigit() else figure.split(" under ")[0]
            rows[match["rule"]] = (value, match["verdict"])
    return rows


def places(out, rule):
    found, inside = [], False
    for line in out.splitlines():
        if not line.startswith(" "):
            inside = line.startswith(f"{rule} ")
        elif inside:
            found.append(line)
    return found


def space_places(out, rule):
    return [tuple(float(value) for value in SPACE_PLACE.match(line).groups()) for line in places(out, rule)]


def assert_only_failing(out, rules):
    rows = figures(out)
    assert len(rows) == 12
    assert sorted(rule for rule, (_, verdict) in rows.items() if verdict == "fail") == sorted(rules)
    if rules:
        assert out.splitlines()[-1].endswith(f": {', '.join(rules)} fail")
    else:
        assert out.splitlines()[-1].endswith(": LU.b and wide-metal spacing pass")


# latch-up

@pytest.mark.parametrize("variant", VARIANTS)
def test_lub_passes_just_inside(variant):
    code, out = run_rules(f"lub_inside_{variant}")
    assert code == 0
    assert figures(out)["LU.b"] == (pytest.approx(19.99, abs=0.003), "pass")
    assert_only_failing(out, [])


@pytest.mark.parametrize("variant", VARIANTS)
def test_lub_fails_just_outside_and_tells_where(variant):
    code, out = run_rules(f"lub_outside_{variant}")
    assert code == 1
    assert figures(out)["LU.b"] == (pytest.approx(20.01, abs=0.003), "fail")
    assert_only_failing(out, ["LU.b"])

    [line] = places(out, "LU.b")
    left, right, bottom, top = (float(value) for value in TIE_PLACE.match(line).groups())
    corners = [place(variant, 0, 21), place(variant, 2, 21.01)]
    assert (left, right) == pytest.approx(sorted(x for x, _ in corners), abs=0.002)
    assert (bottom, top) == pytest.approx(sorted(y for _, y in corners), abs=0.002)


@pytest.mark.parametrize("case, distance, code", [("lub_diagonal_inside", 19.94, 0), ("lub_diagonal_outside", 20.011, 1)])
def test_lub_measures_corner_to_corner_as_a_straight_line(case, distance, code):
    found, out = run_rules(case)
    assert found == code
    assert figures(out)["LU.b"] == (pytest.approx(distance, abs=0.003), "fail" if code else "pass")


@pytest.mark.parametrize("case", ["lub_worst_above", "lub_worst_below"])
def test_lub_reports_the_farther_of_two_areas(case):
    code, out = run_rules(case)
    assert code == 0
    assert figures(out)["LU.b"] == (pytest.approx(17.0, abs=0.003), "pass")


@pytest.mark.parametrize("case, distance, code", [
    ("lub_nwell_n_plus", 5.0, 0), ("lub_blocks", 5.0, 0), ("lub_nwell_p_plus", 30.0, 1), ("lub_pwell_block_tie", 30.0, 1)])
def test_lub_takes_substrate_as_outside_the_n_well_and_the_p_well_block(case, distance, code):
    found, out = run_rules(case)
    assert found == code
    assert figures(out)["LU.b"] == (pytest.approx(distance, abs=0.003), "fail" if code else "pass")


def test_lub_flattens_subcells():
    code, out = run_rules("lub_subcells")
    assert code == 0
    assert figures(out)["LU.b"] == (pytest.approx(19.5, abs=0.003), "pass")


# files and top cells

@pytest.mark.parametrize("case, reason", [
    ("absent", "no such file"), ("empty_file", "unreadable GDS"), ("garbled", "unreadable GDS"),
    ("truncated", "unreadable GDS"), ("no_cells", "no cell no_cells"), ("wrong_top", "no cell wrong_top"),
    ("empty_cell", "no N+ active"), ("no_n_plus", "no N+ active"), ("no_tie", "no substrate tie")])
def test_unusable_layout_fails(case, reason):
    assert not (CASES / "absent.gds").exists()
    code, out = run_rules(case)
    assert code == 2
    assert out.startswith(f"cannot check {CASES / case}.gds: ")
    assert reason in out
    assert figures(out) == {}


def test_top_cell_is_named_as_the_file_unless_given():
    code, out = run_rules("named_top")
    assert code == 0
    assert figures(out)["LU.b"] == (pytest.approx(10.0, abs=0.003), "pass")

    code, out = run_rules("named_top", "spare")
    assert code == 1
    assert figures(out)["LU.b"] == (pytest.approx(25.0, abs=0.003), "fail")
    assert out.splitlines()[-1] == "spare: LU.b fail"

    code, out = run_rules("named_top", "absent")
    assert code == 2
    assert out.startswith("cannot check ") and "no cell absent" in out


# wide-metal spacing

@pytest.mark.parametrize("rule", SPACING)
@pytest.mark.parametrize("variant", VARIANTS)
def test_wide_spacing_passes_just_inside(rule, variant):
    space = SPACING[rule][1]
    code, out = run_rules(f"{stem(rule)}_inside_{variant}")
    assert code == 0
    assert figures(out)[rule] == (pytest.approx(space, abs=1e-4), "pass")
    assert_only_failing(out, [])


@pytest.mark.parametrize("rule", SPACING)
@pytest.mark.parametrize("variant", VARIANTS)
def test_wide_spacing_fails_just_outside_and_tells_where(rule, variant):
    _, space, _, _, drawn, length, _, _ = SPACING[rule]
    space -= 0.005
    code, out = run_rules(f"{stem(rule)}_outside_{variant}")
    assert code == 1
    assert figures(out)[rule] == (pytest.approx(space, abs=1e-4), "fail")
    assert_only_failing(out, [rule])
    center = place(variant, length / 2, drawn + space / 2)
    assert space_places(out, rule) == [pytest.approx((space, *center), abs=0.002)]


@pytest.mark.parametrize("rule", SPACING)
@pytest.mark.parametrize("limit", ["width", "run"])
def test_wide_spacing_applies_just_above_width_and_run(rule, limit):
    forbidden = SPACING[rule][-1]
    code, out = run_rules(f"{stem(rule)}_{limit}_over_limit")
    assert code == 1
    assert figures(out)[rule] == (pytest.approx(forbidden, abs=1e-4), "fail")
    assert_only_failing(out, [rule])


@pytest.mark.parametrize("rule", SPACING)
@pytest.mark.parametrize("limit, figure", [("width", "no wide line"), ("run", "none")])
def test_wide_spacing_does_not_apply_at_width_or_run(rule, limit, figure):
    code, out = run_rules(f"{stem(rule)}_{limit}_at_limit")
    assert code == 0
    assert figures(out)[rule] == (figure, "pass")


@pytest.mark.parametrize("rule", [rule for rule in SPACING if rule.endswith(".f")])
def test_narrower_rule_still_measures_beside_a_line_of_10_um(rule):
    code, out = run_rules(f"{stem(rule)}_width_at_limit")
    assert figures(out)[rule.replace(".f", ".e")] == (pytest.approx(0.3, abs=1e-4), "pass")


@pytest.mark.parametrize("case, rule, space, code", [
    ("m1e_both_wide_inside", "M1.e", 0.22, 0), ("m1e_both_wide_outside", "M1.e", 0.215, 1),
    ("m2f_both_wide_outside", "M2.f", 0.595, 1)])
def test_wide_spacing_between_two_wide_lines(case, rule, space, code):
    found, out = run_rules(case)
    assert found == code
    assert figures(out)[rule] == (pytest.approx(space, abs=1e-4), "fail" if code else "pass")
    assert len(places(out, rule)) == code


@pytest.mark.parametrize("case", ["m1e_smallest_above", "m1e_smallest_below"])
def test_wide_spacing_reports_the_smaller_of_two_spaces(case):
    code, out = run_rules(case)
    assert code == 0
    assert figures(out)["M1.e"] == (pytest.approx(0.25, abs=1e-4), "pass")
