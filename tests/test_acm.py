import itertools
import math

import pytest

from sizing.acm import InputError, diode, drain_voltage, f, size_diode, solve_if3, vdssat


# ACM charge equations, written again so that the solver is checked against them
def pinch_off(i):
    """(V_P - V_S) / phi_t of a normalized current (equations 5 and 6)."""
    return math.sqrt(1 + i) - 2 + math.log(math.sqrt(1 + i) - 1)


def saturation_voltage(i_f, A):
    """V_DS / phi_t at which gm_s / gm_d = A (equations 7 and 9)."""
    forward = math.sqrt(1 + i_f)
    reverse = 1 + (forward - 1) / A
    return forward - reverse + math.log((forward - 1) / (reverse - 1))


def cascoded_drain(i_f2, i_f3):
    """V_D1 / phi_t with V_S3 = 0 and V_P2 = V_P3."""
    return pinch_off(i_f3) - pinch_off(i_f2)


LEVELS = [1, 10, 100]
CASES = [(i_f1, i_f2, A) for i_f1, i_f2 in itertools.product(LEVELS, repeat=2) for A in (20, 100)]


@pytest.mark.parametrize("i_f1, i_f2, A", CASES)
def test_solution_keeps_the_margin(i_f1, i_f2, A):
    margin = 5
    i_f3 = solve_if3(i_f1, i_f2, A, margin)
    excess = cascoded_drain(i_f2, i_f3) - saturation_voltage(i_f1, A) - margin

    # the solver uses equation 11, which exceeds equation 10 by (sqrt(1 + i_f1) - 1) / A
    known = (math.sqrt(1 + i_f1) - 1) / A
    assert abs(excess) <= known + 1e-9


@pytest.mark.parametrize("i_f1, i_f2, A", CASES)
def test_rounded_stack_is_the_shortest_that_keeps_the_margin(i_f1, i_f2, A):
    M, k = 3, 1

    # equation 11 is the design rule, so its excess over equation 10 is part of the need
    needed = saturation_voltage(i_f1, A) + 5 + (math.sqrt(1 + i_f1) - 1) / A
    design = size_diode(i_f1, i_f2, A, 5, M, k, phi_t=0.025)

    assert design.i_f3 == pytest.approx(design.N * M * i_f2 / k)
    assert cascoded_drain(i_f2, design.i_f3) >= needed - 1e-9
    assert design.vd1_phit == pytest.approx(cascoded_drain(i_f2, design.i_f3), rel=1e-12)
    assert design.vd1 == pytest.approx(0.025 * design.vd1_phit, rel=1e-12)
    if design.N > 1:
        assert cascoded_drain(i_f2, (design.N - 1) * M * i_f2 / k) < needed


def test_unequal_levels_are_not_swapped():
    low = solve_if3(1, 10)
    high = solve_if3(10, 1)
    assert cascoded_drain(10, low) == pytest.approx(saturation_voltage(1, 20) + 5 + (math.sqrt(2) - 1) / 20)
    assert cascoded_drain(1, high) == pytest.approx(saturation_voltage(10, 20) + 5 + (math.sqrt(11) - 1) / 20)


def test_known_answer_by_hand():
    # with i_f1 = i_f2 = 3, sqrt(1 + i) = 2 and ln(sqrt(1 + i) - 1) = 0, so equation 17 reads
    # s - 4 + ln(s - 1) = ln(A) - 1 + margin with s = sqrt(1 + i_f3). A = e^2 and a margin
    # of ln 4 make the right side 1 + ln 4, which s = 5 meets, so i_f3 = 24.
    # With M = 5 and k = 1, N = ceil(24 / 15) = 2 and i_f3 = 2 * 5 * 3 = 30, so
    # V_D1 / phi_t = f(30) - f(3) = sqrt(31) - 2 + ln(sqrt(31) - 1) - 0 = 5.086788.
    assert solve_if3(3, 3, math.e ** 2, math.log(4)) == pytest.approx(24, rel=1e-12)
    design = size_diode(3, 3, math.e ** 2, math.log(4), M=5, k=1, phi_t=0.02)
    assert design.N == 2
    assert design.i_f3 == 30
    assert design.vd1_phit == pytest.approx(5.086788, abs=1e-6)
    assert design.vd1 == pytest.approx(0.02 * 5.086788, abs=1e-8)

    # M = 2 gives a ratio of exactly 4 units, which must not be rounded up to 5
    assert size_diode(3, 3, math.e ** 2, math.log(4), M=2, k=1).N == 4


def test_equation_6_and_11_values():
    assert f(3) == pytest.approx(0, abs=1e-15)
    assert f(8) == pytest.approx(1 + math.log(2))
    assert vdssat(3, math.e) == pytest.approx(2)
    assert drain_voltage(3, 8) == pytest.approx(1 + math.log(2))


# Bias Circuit Design for Low-Voltage Cascode Transistors (Aguirre, Silveira), Section 4,
# Table 1: A = 100, margin 5 phi_t, k = 1. Columns: i_f, M, N, V_D1 in mV.
TABLE_1 = [
    (1, 3, 25, 262),
    (10, 3, 7, 332),
    (100, 3, 3, 541),
    (1, 4, 18, 262),
]
# The table's voltages follow from its own N with phi_t = 25.6 mV. The first column's exact
# ratio is 23.94 units, so the solver's 24 units keep the margin and the table used one more.
ROUNDED_UP = {(1, 3): 24}


@pytest.mark.parametrize("i_f, M, N, vd1_mv", TABLE_1)
def test_table_1(i_f, M, N, vd1_mv):
    design = size_diode(i_f, i_f, A=100, margin_phit=5, M=M, k=1, phi_t=0.0256)
    assert design.N == ROUNDED_UP.get((i_f, M), N)

    # the table's last column repeats the first column's voltage, so only its N is compared
    if M == 3:
        _, vd1_phit = diode(i_f, N, M, 1)
        assert vd1_phit * 25.6 == pytest.approx(vd1_mv, abs=1.0)


NAN = float("nan")
INF = float("inf")


@pytest.mark.parametrize("call, name", [
    (lambda: solve_if3(NAN, 1), "i_f1"),
    (lambda: solve_if3(INF, 1), "i_f1"),
    (lambda: solve_if3(0, 1), "i_f1"),
    (lambda: solve_if3(-1, 1), "i_f1"),
    (lambda: solve_if3("1", 1), "i_f1"),
    (lambda: solve_if3(1, NAN), "i_f2"),
    (lambda: solve_if3(1, -INF), "i_f2"),
    (lambda: solve_if3(1, 0), "i_f2"),
    (lambda: solve_if3(1, -3), "i_f2"),
    (lambda: solve_if3(1, "10"), "i_f2"),
    (lambda: solve_if3(1, 1, A=1), "A"),
    (lambda: solve_if3(1, 1, A=0.5), "A"),
    (lambda: solve_if3(1, 1, A=NAN), "A"),
    (lambda: solve_if3(1, 1, A="20"), "A"),
    (lambda: solve_if3(1, 1, margin_phit=-0.1), "margin_phit"),
    (lambda: solve_if3(1, 1, margin_phit=INF), "margin_phit"),
    (lambda: solve_if3(1, 1, margin_phit="5"), "margin_phit"),
    (lambda: size_diode(1, 1, M=0), "M"),
    (lambda: size_diode(1, 1, M=2.5), "M"),
    (lambda: size_diode(1, 1, M="3"), "M"),
    (lambda: size_diode(1, 1, k=0), "k"),
    (lambda: size_diode(1, 1, phi_t=-0.025), "phi_t"),
    (lambda: diode(1, 0, 3, 1), "N"),
    (lambda: diode(1, -2, 3, 1), "N"),
    (lambda: diode(1, 2.0, 3, 1), "N"),
    (lambda: diode(1, 2, 0, 1), "M"),
    (lambda: drain_voltage(1, 0), "i_f3"),
    (lambda: drain_voltage(NAN, 10), "i_f2"),
])
def test_rejected_inputs(call, name):
    with pytest.raises(InputError, match=rf"^{name} "):
        call()
    assert issubclass(InputError, ValueError)
