# equation numbers are those of P. Aguirre and F. Silveira, "Bias Circuit Design for Low-Voltage
# Cascode Transistors", SBCCI 2006, Sections 2 and 3

import math
import numbers
from dataclasses import dataclass

BISECTIONS = 200
DOUBLINGS = 200


class InputError(ValueError):
    pass


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise InputError(f"{name} must be a number, not {type(value).__name__}")
    if not math.isfinite(value):
        raise InputError(f"{name} must be finite, not {value}")
    return float(value)


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise InputError(f"{name} must be positive, not {value}")
    return value


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise InputError(f"{name} must be an integer, not {value!r}")
    if value < 1:
        raise InputError(f"{name} must be 1 or more, not {value}")
    return int(value)


def gain(A):
    A = number("A", A)
    if A <= 1:
        raise InputError(f"A must be above 1, not {A}")
    return A


def margin(margin_phit):
    margin_phit = number("margin_phit", margin_phit)
    if margin_phit < 0:
        raise InputError(f"margin_phit must not be negative, not {margin_phit}")
    return margin_phit


def root(i):
    # sqrt(1 + i) - 1, written to keep its precision in weak inversion
    return i / (math.sqrt(1.0 + i) + 1.0)


def f(i):
    """Equation 6: (V_P - V_S) / phi_t of a normalized current i."""
    return math.sqrt(1.0 + i) - 2.0 + math.log(root(i))


def inverse_f(x):
    """Normalized current i with f(i) = x."""
    low, high = -700.0, 700.0
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if f(math.exp(middle)) < x:
            low = middle
        else:
            high = middle
    if high >= 700.0 or low <= -700.0:
        raise InputError(f"f(i) = {x} has no solution in range")
    return math.exp(0.5 * (low + high))


def vdssat(i_f, A):
    """Equation 11: V_DSsat / phi_t with gm_s / gm_d = A."""
    return math.log(A) + math.sqrt(1.0 + i_f) - 1.0


def design_equation(i_f3, i_f1, i_f2, A, margin_phit):
    """Left side less right side of equation 17."""
    left = (math.sqrt(1.0 + i_f3) - math.sqrt(1.0 + i_f2) - math.sqrt(1.0 + i_f1)
            + math.log(root(i_f3) / root(i_f2)))
    right = math.log(A) - 1.0 + margin_phit
    return left - right


def solve_if3(i_f1, i_f2, A=20, margin_phit=5):
    """Inversion level of M3 that puts V_D1 at V_DSsat1 + margin (equation 17)."""
    i_f1 = positive("i_f1", i_f1)
    i_f2 = positive("i_f2", i_f2)
    A = gain(A)
    margin_phit = margin(margin_phit)

    # V_D1 > 0 needs i_f3 > i_f2, and the left side rises with i_f3 without bound
    low = i_f2
    high = 2.0 * i_f2
    for _ in range(DOUBLINGS):
        if design_equation(high, i_f1, i_f2, A, margin_phit) >= 0:
            break
        high *= 2.0
    else:
        raise InputError(f"no i_f3 below {high:g} meets a margin of {margin_phit} phi_t")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if design_equation(middle, i_f1, i_f2, A, margin_phit) < 0:
            low = middle
        else:
            high = middle
    return high


def drain_voltage(i_f2, i_f3):
    """V_D1 / phi_t from equations 14 and 15 with V_P2 = V_P3."""
    return f(positive("i_f3", i_f3)) - f(positive("i_f2", i_f2))


@dataclass(frozen=True)
class Diode:
    N: int
    i_f3: float
    i_f3_solved: float
    vd1_phit: float
    vd1: float | None
    vdssat1_phit: float


def diode(i_f2, N, M, k):
    """i_f3 and V_D1 / phi_t of M3 built from N series units and fed I_D2 / k, against M2 of M parallel units."""
    i_f2 = positive("i_f2", i_f2)
    N = count("N", N)
    M = count("M", M)
    k = positive("k", k)
    i_f3 = N * M * i_f2 / k
    return i_f3, drain_voltage(i_f2, i_f3)


def size_diode(i_f1, i_f2, A=20, margin_phit=5, M=1, k=1, phi_t=None):
    """Fewest series units N that keep the margin, and the V_D1 that results (in V when phi_t is given)."""
    M = count("M", M)
    k = positive("k", k)
    if phi_t is not None:
        phi_t = positive("phi_t", phi_t)
    solved = solve_if3(i_f1, i_f2, A, margin_phit)

    # a ratio that is whole within rounding error is not pushed up a unit
    N = max(1, math.ceil(solved * k / (M * i_f2) - 1e-9))
    i_f3, vd1_phit = diode(i_f2, N, M, k)
    return Diode(N=N, i_f3=i_f3, i_f3_solved=solved, vd1_phit=vd1_phit,
                 vd1=None if phi_t is None else vd1_phit * phi_t, vdssat1_phit=vdssat(i_f1, A))
