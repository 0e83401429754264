import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial as P

from model import kit
from model.parameters import INPUT_PAIR, ModelError, load

BOLTZMANN = 1.380649e-23
IDEAL_GAIN = 1.5
BAND = (1e3, 1e6)
POINTS = 20001
SCAN = 4000
BISECTIONS = 200
DOUBLINGS = 200
GRID = 20000
RING_POINTS = 40
MOST_POINTS = 2_000_000
DOUBLE_POLE = 1e-7
STEP = 0.15
SETTLE_BAND = 0.15e-3


# noise density, input-referred

def first_stage_noise(p, f):
    """S1(f) = S1w + K1 / f^a1."""
    f = np.asarray(f, dtype=float)
    return p.first.S1w + p.first.K1 / f ** p.first.a1


def divider_noise(p, f):
    """4 k T Rfb of Rf parallel Rg, which the loop sees at fb as it sees the input."""
    return np.full_like(np.asarray(f, dtype=float), 4 * BOLTZMANN * p.T * p.divider.Rfb)


def first_stage_admittance(p, w):
    """Y1 = 1/R1 + jwC1 at out1."""
    return 1 / p.first.R1 + 1j * w * p.first.C1


def compensation_admittance(p, w):
    """Yc = jwCc / (1 + jwRzCc) of the Rz, Cc branch."""
    return 1j * w * p.output.Cc / (1 + 1j * w * p.output.Rz * p.output.Cc)


def output_stage_input_admittance(p, w):
    """Y11 = jwCin2 + Yc at out1 with vout at AC ground."""
    return 1j * w * p.output.Cin2 + compensation_admittance(p, w)


def output_stage_noise(p, f):
    """S2(f) = S2w + K2 / f^a2, referred to out1."""
    f = np.asarray(f, dtype=float)
    return p.output.S2w + p.output.K2 / f ** p.output.a2


def output_stage_noise_at_input(p, f):
    """S2(f) |Y1 + Y11|^2 / gm1^2.

    A noise current of the output stage at vout is cancelled only by a first-stage current that
    drives the whole admittance at out1, so S2, measured with out1 driven by a source, is scaled by
    |Y1 + Y11| / gm1 and not by 1 / (gm1 R1).
    """
    f = np.asarray(f, dtype=float)
    w = 2 * math.pi * f
    loading = first_stage_admittance(p, w) + output_stage_input_admittance(p, w)
    return output_stage_noise(p, f) * np.abs(loading) ** 2 / p.first.gm1 ** 2


NOISE_TERMS = {
    "first_stage": first_stage_noise,
    "divider": divider_noise,
    "output_stage": output_stage_noise_at_input,
}


def noise_terms(p, f):
    return {name: term(p, f) for name, term in NOISE_TERMS.items()}


def noise_density(p, f):
    return sum(noise_terms(p, f).values())


# integrated noise

def band_integral(density, low=BAND[0], high=BAND[1], points=POINTS):
    """Integral of density(f) df by trapezoids in ln f."""
    if not 0 < low < high:
        raise ModelError(f"the band must run from a positive frequency upwards, not {low} to {high} Hz")
    u = np.linspace(math.log(low), math.log(high), points)
    f = np.exp(u)
    y = density(f) * f
    return float(np.sum((y[1:] + y[:-1]) * np.diff(u)) / 2)


def integrated_terms(p, low=BAND[0], high=BAND[1]):
    """Rms input noise of each term in V."""
    return {name: math.sqrt(band_integral(lambda f, term=term: term(p, f), low, high))
            for name, term in NOISE_TERMS.items()}


def integrated_noise(p, low=BAND[0], high=BAND[1]):
    """Rms input noise in V."""
    return math.sqrt(band_integral(lambda f: noise_density(p, f), low, high))


# two-stage Miller loop, P. R. Gray, P. J. Hurst, S. H. Lewis, R. G. Meyer, "Analysis and Design of
# Analog Integrated Circuits", 5th ed., Section 9.4; poles and zeros in rad/s

def output_load(p):
    """R2' = R2 parallel Rdiv."""
    return p.output.R2 * p.divider.Rdiv / (p.output.R2 + p.divider.Rdiv)


def dc_gain(p):
    """A0 = gm1 R1 gm6 R2'."""
    return p.first.gm1 * p.first.R1 * p.output.gm6 * output_load(p)


def loop_gain_dc(p):
    """T0 = beta A0."""
    return p.divider.beta * dc_gain(p)


def denominator_terms(p):
    """b1 and b2 of D(s) = 1 + b1 s + b2 s^2, the two-stage amplifier's denominator with Rz = 0.

    b1 = (C1' + Cc) R1 + (C2' + Cc) R2' + gm6 R1 R2' Cc, and b2 = R1 R2' (C1' C2' + Cc (C1' + C2')).
    The first two terms of b1 are kept, because the output stage's gain gm6 R2' is only 3 to 9.
    """
    C1 = p.first.C1 + p.output.Cin2
    C2 = p.output.C2 + p.CL
    Cc, R1, R2 = p.output.Cc, p.first.R1, output_load(p)
    b1 = (C1 + Cc) * R1 + (C2 + Cc) * R2 + p.output.gm6 * R1 * R2 * Cc
    b2 = R1 * R2 * (C1 * C2 + Cc * (C1 + C2))
    if b2 <= 0:
        raise ModelError("out1 and vout carry no capacitance, so p2 is not defined")
    return b1, b2


def dominant_pole(p):
    """p1 = 1 / b1, which is 1 / (R1 gm6 R2' Cc) where the output stage's gain is large."""
    b1, _ = denominator_terms(p)
    return 1 / b1


def output_pole(p):
    """p2 = b1 / b2, which is gm6 Cc / (C1' C2' + Cc (C1' + C2')) where the output stage's gain is large."""
    b1, b2 = denominator_terms(p)
    return b1 / b2


def zero_time_constant(p):
    """1/z = Cc (Rz - 1/gm6), positive for a left-half-plane zero and 0 for none."""
    return p.output.Cc * (p.output.Rz - 1 / p.output.gm6)


def compensation_zero(p):
    """z = 1 / (Cc (Rz - 1/gm6)), so that T has (1 + s/z); negative in the right half plane."""
    tau = zero_time_constant(p)
    return math.inf if tau == 0 else 1 / tau


def first_stage_time_constant(p):
    """1/p3 of the first stage's second pole, from the lag of its transconductance at the ports."""
    return 1 / (2 * math.pi * p.first.f3)


def feedback_time_constant(p):
    """1/pf = Rfb Cin1, the divider driving the first stage's input capacitance at fb."""
    return p.divider.Rfb * p.first.Cin1


def loop_gain(p, w):
    """T(jw) = T0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)(1 + s/pf))."""
    s = 1j * np.asarray(w, dtype=float)
    return (loop_gain_dc(p) * (1 + s * zero_time_constant(p))
            / ((1 + s / dominant_pole(p)) * (1 + s / output_pole(p))
               * (1 + s * first_stage_time_constant(p)) * (1 + s * feedback_time_constant(p))))


def loop_phase(p, w):
    """Phase of T(jw) in rad, summed from its factors, so it never wraps."""
    w = np.asarray(w, dtype=float)
    return (np.arctan(w * zero_time_constant(p)) - np.arctan(w / dominant_pole(p))
            - np.arctan(w / output_pole(p)) - np.arctan(w * first_stage_time_constant(p))
            - np.arctan(w * feedback_time_constant(p)))


def first_crossing(function, low, high):
    """Lowest w on a log scan from low to high where function(w) turns negative, refined by bisection."""
    w = np.geomspace(low, high, SCAN)
    below = np.nonzero(function(w) < 0)[0]
    if len(below) == 0:
        return None
    if below[0] == 0:
        raise ModelError(f"the scan starts past its crossing at {low:.3g} rad/s")
    lower, upper = math.log(w[below[0] - 1]), math.log(w[below[0]])
    for _ in range(BISECTIONS):
        middle = 0.5 * (lower + upper)
        if function(math.exp(middle)) < 0:
            upper = middle
        else:
            lower = middle
    return math.exp(0.5 * (lower + upper))


def scan_limits(p):
    """A range of w that holds every corner of |T| and its crossing of 1."""
    corners = [dominant_pole(p), output_pole(p), loop_gain_dc(p) * dominant_pole(p)]
    tau = zero_time_constant(p)
    if tau != 0:
        corners += [1 / abs(tau), loop_gain_dc(p) * dominant_pole(p) * output_pole(p) * abs(tau)]
    corners += [1 / tau for tau in (first_stage_time_constant(p), feedback_time_constant(p)) if tau > 0]
    return 1e-3 * min(corners), 1e3 * max(corners)


def unity_gain_frequency(p):
    """w in rad/s where |T(jw)| first falls to 1."""
    if loop_gain_dc(p) <= 1:
        raise ModelError(f"the loop gain {loop_gain_dc(p):.3g} never reaches 1")
    w = first_crossing(lambda w: np.abs(loop_gain(p, w)) - 1, *scan_limits(p))
    if w is None:
        raise ModelError("|T| stays above 1 over the whole scan")
    return w


def phase_margin(p):
    """180 deg plus the phase of T at the unity-gain frequency."""
    return 180 + math.degrees(float(loop_phase(p, unity_gain_frequency(p))))


def gain_margin(p):
    """-20 log|T| in dB where the phase of T reaches -180 deg, infinite where it never does."""
    w = first_crossing(lambda w: loop_phase(p, w) + math.pi, *scan_limits(p))
    if w is None:
        return math.inf
    return -20 * math.log10(abs(complex(loop_gain(p, w))))


# gain error and offset mean

def closed_loop_gain(p):
    """G = (1/beta) T0 / (1 + T0)."""
    T0 = loop_gain_dc(p)
    return T0 / (1 + T0) / p.divider.beta


def ratio_gain_error(p):
    """(1/beta) / 1.5 - 1."""
    return 1 / (p.divider.beta * IDEAL_GAIN) - 1


def loop_gain_error(p):
    """T0 / (1 + T0) - 1."""
    return -1 / (1 + loop_gain_dc(p))


def gain_error(p):
    """G / 1.5 - 1, which is (1 + ratio part)(1 + loop part) - 1."""
    return closed_loop_gain(p) / IDEAL_GAIN - 1


def output_voltage(p):
    """vout = (vin + Vos1) / beta.

    Vos1 is the input at which the first stage holds out1, with no current, at the level that the
    output stage needs for vout = 1.5 vin. It already holds the input that the finite loop gain
    needs at the reference, and G would count that part twice.
    """
    return (p.vin + p.first.Vos1) / p.divider.beta


def offset_mean(p):
    """vout - 1.5 vin."""
    return output_voltage(p) - IDEAL_GAIN * p.vin


# offset sigma from the kit's mismatch

def pelgrom_sigma(coefficient, area):
    """Coefficient / sqrt(W L) of one side, its gate area W L in um^2."""
    return coefficient / math.sqrt(area)


def pair_transconductance(p):
    """gm_in of one side of the input pair, the mean of its two sides."""
    pair = p.matched[INPUT_PAIR]
    return sum(side.gm for side in pair) / len(pair)


def side_variance(side, gm_in, a_vt, a_beta):
    """(sigma_VT gm / gm_in)^2 + (sigma_beta I / gm_in)^2 of one side, referred to the input.

    Each side's mismatch current reaches out1 as the pair's signal current does, so it is referred to
    the input through the pair's own gm.
    """
    threshold = pelgrom_sigma(a_vt, side.area) * side.gm / gm_in
    current = pelgrom_sigma(a_beta, side.area) * side.current / gm_in
    return threshold ** 2 + current ** 2


def input_offset_sigma(p, models=None):
    """sigma_in in V over both sides of every matched group, with the kit's coefficients of its device."""
    gm_in = pair_transconductance(p)
    variance = 0.0
    for sides in p.matched.values():
        for side in sides:
            variance += side_variance(side, gm_in, *kit.mos_mismatch(side.device, models))
    return math.sqrt(variance)


def rppd_unit_sigma(w, l, smm_rsh, smm_w, smm_l):
    """Relative resistance sigma of one rppd unit, W and L drawn in um.

    r3_cmc draws the sheet resistance with smm_rsh % / sqrt(W L), the width with smm_w / sqrt(L) and
    the length with smm_l / sqrt(W). The end resistances (about 1 % of a 22.8 um unit) and the kit's
    6 nm width offsets are left out, which overstates sigma by about 1 %.
    """
    sheet = 0.01 * smm_rsh / math.sqrt(w * l)
    width = smm_w / math.sqrt(l) / w
    length = smm_l / math.sqrt(w) / l
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def ratio_sigma(unit_sigma, top_units, bottom_units):
    """Sigma of beta = Rg / (Rf + Rg), Rf and Rg built of equal units in series."""
    total = top_units + bottom_units
    return unit_sigma * math.sqrt(bottom_units ** 2 * top_units + top_units ** 2 * bottom_units) / total ** 2


def divider_ratio_sigma(models=None, feedback=kit.FEEDBACK):
    """Sigma of beta from the kit's rppd mismatch and the units of the feedback schematic."""
    w, l, top_units, bottom_units = kit.divider_units(feedback)
    return ratio_sigma(rppd_unit_sigma(w, l, *kit.rppd_mismatch(models)), top_units, bottom_units)


def output_offset_sigma(p, sigma_in, sigma_beta):
    """sigma_out^2 = (sigma_in / beta)^2 + (vout sigma_beta / beta)^2."""
    beta = p.divider.beta
    return math.hypot(sigma_in / beta, output_voltage(p) * sigma_beta / beta)


def offset_sigma(p, models=None, feedback=kit.FEEDBACK):
    """Sigma of vout - 1.5 vin in V over the mismatch of the first stage and the divider."""
    return output_offset_sigma(p, input_offset_sigma(p, models), divider_ratio_sigma(models, feedback))


# closed-loop step response

def closed_loop(p):
    """Numerator and denominator of beta vout / vin, lowest power first.

    With F = 1/(1 + s/pf) in the feedback path, beta H = T0 (1 + s/z)(1 + s/pf) / D and
    D = (1 + s/p1)(1 + s/p2)(1 + s/p3)(1 + s/pf) + T0 (1 + s/z).
    """
    T0 = loop_gain_dc(p)
    forward = P([1.0, zero_time_constant(p)])
    feedback = P([1.0, feedback_time_constant(p)])
    poles = (P([1.0, 1 / dominant_pole(p)]) * P([1.0, 1 / output_pole(p)])
             * P([1.0, first_stage_time_constant(p)]) * feedback)
    return T0 * forward * feedback, poles + T0 * forward


def closed_loop_poles(p):
    """Roots of D, which must all lie in the left half plane, and none twice."""
    _, denominator = closed_loop(p)
    poles = denominator.trim().roots().astype(complex)
    if any(pole.real >= 0 for pole in poles):
        raise ModelError("the closed loop is unstable, with poles at "
                         + ", ".join(f"{pole:.3g}" for pole in poles) + " rad/s")

    # a double pole is split by a part in 10^7, far below what a settling time can show
    order = np.argsort(np.abs(poles))
    poles = poles[order]
    for index in range(1, len(poles)):
        if abs(poles[index] - poles[index - 1]) <= DOUBLE_POLE * abs(poles[index]):
            poles[index] *= 1 + DOUBLE_POLE
    return tuple(poles)


def error_terms(p):
    """(c_k, r_k) of the step error sum c_k exp(r_k t), from the residues of (1 - H/H0) / s."""
    numerator, denominator = closed_loop(p)
    gain = numerator(0) / denominator(0)
    slope = denominator.trim().deriv()
    return [(-numerator(r) / (gain * slope(r) * r), r) for r in closed_loop_poles(p)]


def step_error(p, t, terms=None):
    """Error left of a unit step through the closed loop, 1 at t = 0 and 0 when settled."""
    t = np.asarray(t, dtype=float)
    return sum(c * np.exp(r * t) for c, r in terms or error_terms(p)).real


def error_envelope(p, t, terms=None):
    """An upper bound of |step_error| at t."""
    return sum(abs(c) * math.exp(r.real * t) for c, r in terms or error_terms(p))


def linear_settling_time(p, level):
    """Last time |step_error| leaves level, in s."""
    if not level > 0:
        raise ModelError(f"the settling band must be positive, not {level}")
    terms = error_terms(p)
    poles = [r for _, r in terms]
    end = 1 / min(abs(pole.real) for pole in poles)
    for _ in range(DOUBLINGS):
        if error_envelope(p, end, terms) < level:
            break
        end *= 2
    else:
        raise ModelError(f"the step error stays above {level:g} for good")

    spacing = end / GRID
    ringing = max(abs(pole.imag) for pole in poles)
    if ringing > 0:
        spacing = min(spacing, 2 * math.pi / ringing / RING_POINTS)
    points = math.ceil(end / spacing) + 1
    if points > MOST_POINTS:
        raise ModelError(f"the closed loop rings too long to settle on {MOST_POINTS} points")
    t = np.linspace(0, end, points)
    outside = np.nonzero(np.abs(step_error(p, t, terms)) > level)[0]
    if len(outside) == 0:
        return 0.0

    lower, upper = t[outside[-1]], t[outside[-1] + 1]
    for _ in range(BISECTIONS):
        middle = 0.5 * (lower + upper)
        if abs(step_error(p, middle, terms)) > level:
            lower = middle
        else:
            upper = middle
    return float(upper)


# slewing and settling

def slew_rate(p, rising):
    """Output slew rate in V/s.

    A rising output is held to I1max / Cc, since M6 sources what the load takes. A falling one is
    also held to I7 / (CL + C2), the class-A sink discharging the load.
    """
    rate = p.first.I1max / p.output.Cc
    if rising:
        return rate
    return min(rate, p.output.I7 / (p.CL + p.output.C2))


def unity_gain_bandwidth(p):
    """wu = A0 p1, which is gm1 / Cc where the output stage's gain is large."""
    return dc_gain(p) * dominant_pole(p)


def linear_range(p, rate):
    """e0 = SR / (beta wu), the output error below which the loop stays linear."""
    return rate / (p.divider.beta * unity_gain_bandwidth(p))


@dataclass(frozen=True)
class Settling:
    slew: float
    total: float


def settling(p, step, band=None):
    """Slew and total time of an output step in V (rising when positive) to band, 0.1 % of the step by default."""
    size = abs(step)
    if not size > 0:
        raise ModelError(f"the step must not be zero, not {step}")
    band = 1e-3 * size if band is None else band
    rate = slew_rate(p, rising=step > 0)
    e0 = linear_range(p, rate)
    if size <= e0:
        return Settling(0.0, linear_settling_time(p, band / size))
    slew = (size - e0) / rate
    return Settling(slew, slew + linear_settling_time(p, band / e0))


def slowest(settlings):
    return max(settlings, key=lambda settled: settled.total)


# command line

def figures(p, models=None):
    terms = integrated_terms(p)
    worst = slowest([settling(p, STEP, SETTLE_BAND), settling(p, -STEP, SETTLE_BAND)])
    values = {"noise_uvrms": integrated_noise(p) * 1e6}
    values.update({f"noise_{name}_uvrms": rms * 1e6 for name, rms in terms.items()})
    values.update({
        "dc_gain_db": 20 * math.log10(dc_gain(p)),
        "ugf_mhz": unity_gain_frequency(p) / (2 * math.pi) / 1e6,
        "pm_deg": phase_margin(p),
        "gain_error_pct": 100 * gain_error(p),
        "offset_mean_mv": offset_mean(p) * 1e3,
        "offset_sigma_mv": offset_sigma(p, models) * 1e3,
        "settle_ns": worst.total * 1e9,
        "slew_ns": worst.slew * 1e9,
    })
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the buffer's figures from its blocks' parameters")
    parser.add_argument("parameters", help="JSON parameter file of one corner")
    args = parser.parse_args(argv)
    try:
        values = figures(load(args.parameters))
    except ModelError as error:
        print(f"nonquil model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
