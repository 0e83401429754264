import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError, NotEstablished  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    out = capsys.readouterr().out
    figures = {}
    for line in out.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, out


# reading tables

def test_table_reads_real_and_complex_columns(tmp_path):
    path = write_table(tmp_path / "ac.dat", ["frequency", "v(a)", "v(a)", "i(v1)", "i(v1)"],
                       [np.array([1.0, 10.0]), np.array([1.0, 0.5]), np.array([0.0, -0.5]), np.array([2.0, 3.0]), np.array([0.0, 1.0])])
    table = measure.read_table(path, rows=2)
    assert table.complex("v(a)")[1] == pytest.approx(0.5 - 0.5j)
    assert table.complex("i(v1)")[1] == pytest.approx(3 + 1j)
    assert list(table.real("frequency")) == [1.0, 10.0]
    with pytest.raises(MeasureError):
        table.real("v(b)")
    with pytest.raises(MeasureError):
        table.complex("frequency")


def test_table_joins_noise_names_with_spaces():
    table = measure.read_table(CASES / "noise_names.dat", rows=3)
    assert table.names == ["frequency", "frequency", "inoise_spectrum", "onoise_n.x1.nr1", "onoise_n.x1.nr1_body thermal noise",
                           "onoise_n.x1.nr1_end 1 parasitic shot noise", "onoise_spectrum"]
    assert table.real("onoise_n.x1.nr1_body thermal noise")[2] == pytest.approx(3e-9)


@pytest.mark.parametrize("case", ["empty.dat", "header_only.dat", "garbled.dat", "ragged.dat", "not_finite.dat",
                                  "time_backwards.dat", "header_short.dat", "absent.dat"])
def test_table_refuses_bad_files(case):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / case, rows=2)


def test_table_refuses_a_short_run(tmp_path):
    path = write_table(tmp_path / "short.dat", ["time", "v(vout)"], [np.linspace(0, 1e-6, 5), np.zeros(5)])
    with pytest.raises(MeasureError):
        measure.read_table(path, rows=100)


# time domain

def test_crossing_finds_each_direction():
    time = np.linspace(0, 4, 401)
    value = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 1, 0, 0])
    assert measure.crossing(time, value, 0.25, True) == pytest.approx(0.25)
    assert measure.crossing(time, value, 0.25, False) == pytest.approx(2.75)
    assert measure.crossing(time, value, 0.75, True, after=0.5) == pytest.approx(0.75)
    with pytest.raises(NotEstablished):
        measure.crossing(time, value, 0.5, True, after=1.0)


def test_average_of_a_ramp_and_a_sine():
    time = np.linspace(0, 2, 2001)
    assert measure.average(time, 3 * time, 0.5, 1.5) == pytest.approx(3.0, rel=1e-6)
    assert measure.average(time, 1 + np.sin(2 * math.pi * time), 0.25, 1.25) == pytest.approx(1.0, abs=1e-5)
    with pytest.raises(MeasureError):
        measure.average(time, time, 1.5, 2.5)


def test_value_at_interpolates_inside_the_run_only():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.value_at(time, np.array([0.0, 2.0, 6.0]), 1.5) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        measure.value_at(time, time, 2.5)


def test_windows_and_steps_check_both_sides():
    measure.check_window(0.9)
    for final in (0.8954, 0.9046, -0.9):
        with pytest.raises(NotEstablished):
            measure.check_window(final)
    measure.check_step(0.1514, 0.15)
    measure.check_step(0.1486, 0.15)
    for size in (0.1516, 0.1484, -0.15, 0.075, 0.30):
        with pytest.raises(NotEstablished):
            measure.check_step(size, 0.15)


def exponential_step(tau, start, size=0.15, stop=10e-6, points=20001, base=0.75):
    time = np.linspace(0, stop, points)
    value = base + size * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, value


def test_settling_time_of_an_exponential():
    tau = 50e-9
    time, value = exponential_step(tau, 1e-6)
    found = measure.settling_time(time, value, 1e-6, time[-1], 0.15e-3)
    assert found == pytest.approx(tau * math.log(0.15 / 0.15e-3), rel=0.01)


def test_settling_time_of_a_slow_output_is_not_established():
    time, value = exponential_step(3e-6, 1e-6)
    with pytest.raises(NotEstablished):
        measure.settling_time(time, value, 1e-6, time[-1], 0.15e-3)


def test_settling_time_of_a_ringing_output_takes_the_last_exit():
    time = np.linspace(0, 10e-6, 40001)
    after = np.clip(time - 1e-6, 0, None)
    value = 0.9 - 0.15 * np.exp(-after / 100e-9) * np.cos(2 * math.pi * 20e6 * after)
    found = measure.settling_time(time, value, 1e-6, time[-1], 0.15e-3)
    assert 100e-9 * math.log(1000) * 0.9 < found <= 100e-9 * math.log(1000) + 1e-9


def two_steps(rise_tau, fall_tau, size=0.15, low=0.75, stop=30e-6, points=60001):
    time = np.linspace(0, stop, points)
    source = np.interp(time, [0, 10e-6, 10.002e-6, 20e-6, 20.002e-6, stop], [0.5, 0.5, 0.6, 0.6, 0.5, 0.5])
    up = np.clip(time - 10e-6, 0, None)
    down = np.clip(time - 20e-6, 0, None)
    output = low + size * (1 - np.exp(-up / rise_tau)) * (time < 20e-6)
    high = low + size * (1 - math.exp(-10e-6 / rise_tau))
    output = np.where(time >= 20e-6, low + (high - low) * np.exp(-down / fall_tau), output)
    return time, source, output


@pytest.mark.parametrize("rise_tau, fall_tau", [(40e-9, 90e-9), (90e-9, 40e-9)])
def test_step_settling_gives_both_edges(rise_tau, fall_tau):
    time, source, output = two_steps(rise_tau, fall_tau)
    rising, falling = measure.step_settling(time, source, output, 0.15e-3, 0.15)
    edge = 1e-9
    assert rising + edge == pytest.approx(rise_tau * math.log(1000), rel=0.02)
    assert falling + edge == pytest.approx(fall_tau * math.log(1000), rel=0.02)


@pytest.mark.parametrize("size", [0.10, 0.30, -0.15, 0.1475])
def test_step_settling_refuses_a_wrong_step(size):
    time, source, output = two_steps(50e-9, 50e-9, size=size)
    with pytest.raises(NotEstablished):
        measure.step_settling(time, source, output, 0.15e-3, 0.15)


def test_step_settling_refuses_a_run_that_ends_at_the_down_step():
    time, source, output = two_steps(50e-9, 50e-9)
    keep = time < 21e-6
    with pytest.raises(NotEstablished):
        measure.step_settling(time[keep], source[keep], output[keep], 0.15e-3, 0.15)


def second_order(zeta, frequency=3e6):
    """Unit step response of a second-order loop, from the moment of the step."""
    omega = 2 * math.pi * frequency
    root = math.sqrt(1 - zeta ** 2)
    return lambda after: 1 - np.exp(-zeta * omega * after) * (np.cos(omega * root * after) + zeta / root * np.sin(omega * root * after))


def peak_percent(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def exponential(tau):
    return lambda after: 1 - np.exp(-after / tau)


def one_step(response, size, edge=1e-6, stop=5e-6, base=0.75, points=10001):
    time = np.linspace(0, stop, points)
    return time, base + size * response(np.clip(time - edge, 0, None))


@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("size", [0.15, -0.01])
def test_overshoot_of_a_second_order_step(zeta, size):
    time, value = one_step(second_order(zeta), size)
    found = measure.overshoot(time, value, 0.9e-6, time[-1], rising=size > 0)
    assert found == pytest.approx(peak_percent(zeta), rel=2e-3)


@pytest.mark.parametrize("size", [0.15, -0.15])
def test_overshoot_of_a_monotonic_step_is_zero(size):
    time, value = one_step(exponential(100e-9), size)
    assert measure.overshoot(time, value, 0.9e-6, time[-1], rising=size > 0) == 0


@pytest.mark.parametrize("size", [0.15, -0.15])
def test_overshoot_does_not_count_a_start_the_wrong_way(size):
    time, value = one_step(exponential(100e-9), size)
    value = value - 0.3 * size * np.exp(-((time - 1.05e-6) / 20e-9) ** 2)
    assert measure.overshoot(time, value, 0.9e-6, time[-1], rising=size > 0) == 0


@pytest.mark.parametrize("size", [0.15, -0.15])
def test_overshoot_of_a_step_the_wrong_way_gives_no_figure(size):
    time, value = one_step(second_order(0.5), size)
    with pytest.raises(NotEstablished):
        measure.overshoot(time, value, 0.9e-6, time[-1], rising=size < 0)


def test_overshoot_refuses_a_step_outside_the_run():
    time, value = one_step(second_order(0.5), 0.15)
    with pytest.raises(MeasureError):
        measure.overshoot(time, value, 0.9e-6, 6e-6, rising=True)
    with pytest.raises(MeasureError):
        measure.overshoot(time, value, 2e-6, 1e-6, rising=True)


def test_step_edges_refuse_an_end_before_the_down_step():
    time, source, output = two_steps(50e-9, 50e-9)
    with pytest.raises(MeasureError):
        measure.step_edges(time, source, output, stop=15e-6)


def wakeup_run(tau, final=0.9, stop=12e-6, release=1e-6, points=24001, vdd=1.2):
    time = np.linspace(0, stop, points)
    pd = np.interp(time, [0, release, release + 2e-9, stop], [vdd, vdd, 0, 0])
    output = final * (1 - np.exp(-np.clip(time - release - 1e-9, 0, None) / tau))
    return time, pd, np.full_like(time, vdd), output


def test_wakeup_time_of_an_exponential():
    time, pd, vdd, output = wakeup_run(200e-9)
    found = measure.wakeup_time(time, pd, vdd, output, 0.9e-3, 10e-6)
    assert found == pytest.approx(1e-9 + 200e-9 * math.log(0.9 / 0.9e-3), rel=0.01)


@pytest.mark.parametrize("final", [0.0, 0.85, 0.95])
def test_wakeup_outside_the_function_window_gives_no_figure(final):
    time, pd, vdd, output = wakeup_run(200e-9, final=final)
    with pytest.raises(NotEstablished):
        measure.wakeup_time(time, pd, vdd, output, 0.9e-3, 10e-6)


def test_wakeup_that_was_not_parked_gives_no_figure():
    time, pd, vdd, output = wakeup_run(200e-9)
    with pytest.raises(NotEstablished):
        measure.wakeup_time(time, pd, vdd, output + 0.3 * np.exp(-time / 1e-6), 0.9e-3, 10e-6)


def test_wakeup_in_a_short_run_gives_no_figure():
    time, pd, vdd, output = wakeup_run(200e-9, stop=8e-6)
    with pytest.raises(NotEstablished):
        measure.wakeup_time(time, pd, vdd, output, 0.9e-3, 10e-6)


def test_wakeup_that_is_still_moving_gives_no_figure():
    time, pd, vdd, output = wakeup_run(2e-6)
    output = output + 0.9 * np.exp(-11e-6 / 2e-6)
    with pytest.raises(NotEstablished):
        measure.wakeup_time(time, pd, vdd, output, 0.9e-3, 10e-6)


def late_bias_run(tau, final=0.9, stop=12.6e-6, release=0.5e-6, arrival=2.5e-6, points=25201, vdd=1.2, waiting=0.0):
    time = np.linspace(0, stop, points)
    pd = np.interp(time, [0, release, release + 2e-9, stop], [vdd, vdd, 0, 0])
    arrive = np.interp(time, [0, arrival, arrival + 2e-9, stop], [0, 0, 1, 1])
    output = final * (1 - np.exp(-np.clip(time - arrival - 1e-9, 0, None) / tau))
    if waiting:
        output = output + waiting * np.exp(-((time - release - 0.5e-6) / 50e-9) ** 2)
    return time, pd, np.full_like(time, vdd), arrive, output


def test_late_bias_time_of_an_exponential():
    time, pd, vdd, arrive, output = late_bias_run(200e-9)
    highest, found = measure.late_bias_time(time, pd, vdd, arrive, output, 0.9e-3, 10e-6)
    assert found == pytest.approx(1e-9 + 200e-9 * math.log(0.9 / 0.9e-3), rel=0.01)
    assert highest == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", ["early", "late"])
def test_late_bias_picks_the_highest_output_while_waiting(order):
    time, pd, vdd, arrive, output = late_bias_run(200e-9)
    first, second = (0.9e-6, 2.0e-6) if order == "early" else (2.0e-6, 0.9e-6)
    output = output + 0.03 * np.exp(-((time - first) / 50e-9) ** 2) + 0.01 * np.exp(-((time - second) / 50e-9) ** 2)
    highest, _ = measure.late_bias_time(time, pd, vdd, arrive, output, 0.9e-3, 10e-6)
    assert highest == pytest.approx(0.03, rel=1e-3)


def test_late_bias_before_release_gives_no_figure():
    time, pd, vdd, arrive, output = late_bias_run(200e-9, release=3e-6)
    with pytest.raises(NotEstablished):
        measure.late_bias_time(time, pd, vdd, arrive, output, 0.9e-3, 10e-6)


def test_late_bias_that_never_arrives_gives_no_figure():
    time, pd, vdd, _, output = late_bias_run(200e-9)
    with pytest.raises(NotEstablished):
        measure.late_bias_time(time, pd, vdd, np.zeros_like(time), output, 0.9e-3, 10e-6)


def test_late_bias_with_the_output_up_at_arrival_gives_no_figure():
    time, pd, vdd, arrive, output = late_bias_run(200e-9)
    output = np.where(time < 2.6e-6, 0.9, output)
    with pytest.raises(NotEstablished):
        measure.late_bias_time(time, pd, vdd, arrive, output, 0.9e-3, 10e-6)


@pytest.mark.parametrize("case", [{"stop": 12e-6, "points": 24001}, {"final": 0.0}, {"final": 0.95}])
def test_late_bias_short_or_outside_the_window_gives_no_figure(case):
    time, pd, vdd, arrive, output = late_bias_run(200e-9, **case)
    with pytest.raises(NotEstablished):
        measure.late_bias_time(time, pd, vdd, arrive, output, 0.9e-3, 10e-6)


def no_bias_run(stop=5e-6, points=5001, vdd=1.2, current=2e-6, drift=0.0, pd_high_until=0.0):
    time = np.linspace(0, stop, points)
    pd = np.where(time < pd_high_until, vdd, 0.0)
    supply = current + drift * (time - stop) / 1e-6 + 0.5e-6 * np.sin(2 * math.pi * 1e6 * time)
    return time, pd, np.full_like(time, vdd), np.zeros_like(time), supply


def test_held_state_gives_the_settled_supply_current():
    time, pd, vdd, output, supply = no_bias_run()
    highest, current = measure.held_state(time, pd, vdd, output, supply)
    assert current == pytest.approx(2e-6, rel=1e-3) and highest == 0.0


@pytest.mark.parametrize("order", ["early", "late"])
def test_held_state_picks_the_highest_output(order):
    time, pd, vdd, output, supply = no_bias_run()
    first, second = (0.5e-6, 4.5e-6) if order == "early" else (4.5e-6, 0.5e-6)
    output = 0.04 * np.exp(-((time - first) / 50e-9) ** 2) + 0.02 * np.exp(-((time - second) / 50e-9) ** 2)
    highest, _ = measure.held_state(time, pd, vdd, output, supply)
    assert highest == pytest.approx(0.04, rel=1e-3)


def test_held_state_with_a_drifting_current_gives_no_figure():
    time, pd, vdd, output, supply = no_bias_run(drift=0.2e-6)
    with pytest.raises(NotEstablished):
        measure.held_state(time, pd, vdd, output, supply)


@pytest.mark.parametrize("case", [{"stop": 1.5e-6, "points": 1501}, {"pd_high_until": 1e-6}])
def test_held_state_in_a_short_run_or_with_pd_high_gives_no_figure(case):
    time, pd, vdd, output, supply = no_bias_run(**case)
    with pytest.raises(NotEstablished):
        measure.held_state(time, pd, vdd, output, supply)


def glitch_run(pulse=20e-9, dip=0.7, tau=300e-9, stop=15e-6, start=3e-6, points=30001, vdd=1.2):
    time = np.linspace(0, stop, points)
    release = start + pulse
    pd = np.interp(time, [0, start, start + 1e-9, release, release + 1e-9, stop], [0, 0, vdd, vdd, 0, 0])
    after = np.clip(time - release, 0, None)
    output = 0.9 - dip * np.exp(-after / tau) * (time >= release)
    return time, pd, np.full_like(time, vdd), output


def test_glitch_recovery_of_an_exponential():
    time, pd, vdd, output = glitch_run()
    width, lowest, recovery = measure.glitch_recovery(time, pd, vdd, output, 0.9e-3, 10e-6)
    assert width == pytest.approx(20.5e-9, rel=0.05)
    assert lowest == pytest.approx(0.2, abs=1e-3)
    assert recovery == pytest.approx(300e-9 * math.log(0.7 / 0.9e-3), rel=0.01)


def test_glitch_recovery_grows_with_the_time_constant():
    fast = measure.glitch_recovery(*glitch_run(tau=200e-9), 0.9e-3, 10e-6)[2]
    slow = measure.glitch_recovery(*glitch_run(tau=400e-9), 0.9e-3, 10e-6)[2]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_glitch_without_a_settled_start_gives_no_figure():
    time, pd, vdd, output = glitch_run()
    with pytest.raises(NotEstablished):
        measure.glitch_recovery(time, pd, vdd, output - 0.3, 0.9e-3, 10e-6)


def test_glitch_in_a_short_run_gives_no_figure():
    time, pd, vdd, output = glitch_run(stop=10e-6)
    with pytest.raises(NotEstablished):
        measure.glitch_recovery(time, pd, vdd, output, 0.9e-3, 10e-6)


def test_glitch_without_a_pulse_gives_no_figure():
    time, _, vdd, output = glitch_run()
    with pytest.raises(NotEstablished):
        measure.glitch_recovery(time, np.zeros_like(time), vdd, output, 0.9e-3, 10e-6)


# loop gain

def loop_parts(frequency, gain, poles, output_impedance=200.0, load_impedance=9e3):
    s = 2j * math.pi * frequency
    forward = gain / np.prod([1 + s / (2 * math.pi * pole) for pole in poles], axis=0)
    return forward, output_impedance, load_impedance, forward * load_impedance / (load_impedance + output_impedance)


def injections(forward, output_impedance, load_impedance):
    """What the loop deck's two sweeps see on a loop of a Thevenin amplifier and a loading divider."""
    ratio = output_impedance / load_impedance
    feedback = 1 / (1 + forward + ratio)
    amplifier = feedback - 1
    node = output_impedance / (1 + forward + ratio)
    probe_current = -node / load_impedance
    return amplifier, feedback, probe_current


def test_middlebrook_recovers_the_loaded_loop_gain():
    frequency = np.logspace(0, 9, 200)
    forward, output_impedance, load_impedance, loop = loop_parts(frequency, 3000, [1e3, 20e6])
    amplifier, feedback, probe_current = injections(forward, output_impedance, load_impedance)
    onward = -probe_current
    found = measure.middlebrook(-amplifier / feedback, (1 - onward) / onward)
    assert np.allclose(found, loop, rtol=1e-9)


def two_pole_margin(gain, first, second):
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def test_margins_of_a_two_pole_loop():
    frequency = np.logspace(0, 10, 1001)
    loop = 2000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e6))
    phase_margin, gain_margin, crossed = measure.margins(frequency, loop)
    assert phase_margin == pytest.approx(two_pole_margin(2000, 1e3, 3e6), abs=0.2)
    assert not crossed
    assert gain_margin == pytest.approx(-20 * math.log10(abs(loop[-1])), abs=0.01)


def test_margins_of_three_equal_poles():
    frequency = np.logspace(3, 9, 3001)
    loop = 2 / (1 + 1j * frequency / 1e6) ** 3
    phase_margin, gain_margin, crossed = measure.margins(frequency, loop)
    crossover = math.sqrt(2 ** (2 / 3) - 1)
    assert crossed
    assert phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(crossover)), abs=0.1)
    assert gain_margin == pytest.approx(20 * math.log10(8 / 2), abs=0.05)


def test_margins_of_an_unstable_loop_are_negative():
    frequency = np.logspace(3, 9, 3001)
    loop = 20 / (1 + 1j * frequency / 1e6) ** 3
    phase_margin, gain_margin, crossed = measure.margins(frequency, loop)
    assert crossed and phase_margin < 0 and gain_margin < 0


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_margins_take_the_worst_of_two_crossings(first, second):
    frequency = np.logspace(0, 4, 401)
    logf = np.log10(frequency)
    decibels = np.interp(logf, [0, 1, 2, 3, 4], [40, -10, 10, -10, -40])
    corners = [0, 0.6, 1.0, 1.3, 1.7, 2.3, 2.7, 3.2, 4]
    phase = np.interp(logf, corners, [0, first - 180, first - 180, -90, -90, second - 180, second - 180, -170, -170])
    loop = 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))
    phase_margin, _, _ = measure.margins(frequency, loop)
    assert phase_margin == pytest.approx(min(first, second), abs=0.5)


def test_margins_of_a_loop_that_never_crosses():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(NotEstablished):
        measure.margins(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    with pytest.raises(NotEstablished):
        measure.margins(frequency, 1e6 / (1 + 1j * frequency / 1e9))


def test_margins_refuse_an_inverted_loop():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(NotEstablished):
        measure.margins(frequency, -1000 / (1 + 1j * frequency / 1e3))


def test_loop_post_reads_both_sweeps(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 451)
    forward, output_impedance, load_impedance, loop = loop_parts(frequency, 3000, [1e3, 20e6])
    amplifier, feedback, probe_current = injections(forward, output_impedance, load_impedance)
    write_table(tmp_path / "loop_voltage.dat", ["frequency", "v(vout)", "v(vout)", "v(feedback)", "v(feedback)"],
                [frequency, amplifier.real, amplifier.imag, feedback.real, feedback.imag])
    write_table(tmp_path / "loop_current.dat", ["frequency", "i(vprobe)", "i(vprobe)"], [frequency, probe_current.real, probe_current.imag])
    code, figures, _ = run_post("loop", tmp_path, monkeypatch, capsys)
    gain = 3000 * load_impedance / (load_impedance + output_impedance)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(gain, 1e3, 20e6), abs=0.3)
    assert figures["gm_db"] > 40


def test_loop_post_fails_without_the_current_sweep(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 100)
    write_table(tmp_path / "loop_voltage.dat", ["frequency", "v(vout)", "v(vout)", "v(feedback)", "v(feedback)"],
                [frequency] + [np.ones(100)] * 4)
    code, figures, _ = run_post("loop", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures


# noise

def test_integrated_flat_and_flicker_densities():
    frequency = np.logspace(3, 6, 151)
    assert measure.integrated(frequency, np.full(151, 10e-9)) == pytest.approx(10e-9 * math.sqrt(999e3), rel=1e-3)
    assert measure.integrated(frequency, np.sqrt(1e-12 / frequency)) == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-3)
    with pytest.raises(MeasureError):
        measure.integrated(frequency[::-1], np.full(151, 10e-9))


def test_labels_drop_the_kit_device():
    assert measure.label("n.xdut.xamp.xfc.xminp.nsg13_lv_nmos") == "xdut.xamp.xfc.xminp"
    assert measure.label("n.xdut.xfb.xrf.nr1") == "xdut.xfb.xrf"
    assert measure.label("n.xmbias.nsg13_lv_pmos") == "xmbias"
    assert measure.label("r1") == "r1"


def noise_table(path, frequency, gain, devices):
    """devices: {name: {generator suffix: output density}}, the device's total first."""
    names, columns, total = ["frequency", "frequency"], [frequency, frequency], np.zeros_like(frequency)
    for device, generators in devices.items():
        power = sum(density ** 2 for density in generators.values())
        names.append("onoise_" + device)
        columns.append(np.sqrt(power))
        total = total + power
        for suffix, density in generators.items():
            names.append(f"onoise_{device}_{suffix}")
            columns.append(density)
    names[2:2] = ["inoise_spectrum"]
    columns[2:2] = [np.sqrt(total) / gain]
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    return write_table(path, names, columns)


def test_contributors_are_referred_to_the_input(tmp_path):
    frequency = np.logspace(3, 6, 151)
    gain = 1.5 / (1 + 1j * frequency / 3e6)
    path = noise_table(tmp_path / "noise.dat", frequency, np.abs(gain), {
        "n.xdut.xfb.xrf.nr1": {"body thermal noise": np.full(151, 4.5e-9)},
        "n.xdut.xamp.xfc.xm1pp.nsg13_lv_pmos": {"flicker": np.sqrt(9e-12 / frequency) * 1.5, "idid": np.full(151, 12e-9)},
    })
    found, total = measure.contributors(measure.read_table(path, rows=20))
    assert [name for name, _ in found] == ["xdut.xamp.xfc.xm1pp", "xdut.xfb.xrf"]
    pmos = math.sqrt(measure.integrated(frequency, np.sqrt(9e-12 / frequency) * np.abs(1 + 1j * frequency / 3e6)) ** 2
                     + measure.integrated(frequency, 8e-9 * np.abs(1 + 1j * frequency / 3e6)) ** 2)
    assert found[0][1] == pytest.approx(pmos, rel=1e-3)
    assert found[1][1] == pytest.approx(measure.integrated(frequency, 3e-9 * np.abs(1 + 1j * frequency / 3e6)), rel=1e-3)
    assert total == pytest.approx(math.hypot(found[0][1], found[1][1]), rel=1e-3)


def test_contributors_must_add_up(tmp_path):
    frequency = np.logspace(3, 6, 31)
    path = noise_table(tmp_path / "noise.dat", frequency, 1.5, {"n.x1.nr1": {"body thermal noise": np.full(31, 4e-9)}})
    text = path.read_text().split("\n")
    rows = [line.split() for line in text[1:] if line]
    doubled = [" ".join(words[:3] + [f"{2 * float(words[3]):.12e}"] + words[4:]) for words in rows]
    path.write_text("\n".join([text[0]] + doubled) + "\n")
    with pytest.raises(MeasureError):
        measure.contributors(measure.read_table(path, rows=20))


def test_noise_post_prints_total_and_contributors(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(3, 6, 151)
    noise_table(tmp_path / "noise.dat", frequency, 1.5, {f"n.xdut.x{k}.nr1": {"body thermal noise": np.full(151, k * 1e-9)} for k in range(1, 8)})
    code, figures, _ = run_post("noise", tmp_path, monkeypatch, capsys)
    expected = math.sqrt(sum((k * 1e-9 / 1.5) ** 2 for k in range(1, 8)) * 999e3) * 1e6
    assert code == 0
    assert figures["in_uvrms"] == pytest.approx(expected, rel=1e-3)
    assert figures["x7_uvrms"] == pytest.approx(7e-9 / 1.5 * math.sqrt(999e3) * 1e6, rel=1e-3)
    assert len([name for name in figures if name != "in_uvrms"]) >= 5


# post scripts on whole runs

SETTLE_EDGES = [(1e-6, 0.15), (3e-6, -0.15), (5e-6, 1.5 * 6.667e-3), (7e-6, -1.5 * 6.667e-3)]


def settle_run(responses, stop=9e-6, points=18001, low=0.75):
    """What the settle deck writes: 100 mV input steps at 1 and 3 us, 6.667 mV steps at 5 and 7 us."""
    time = np.linspace(0, stop, points)
    small = 6.667e-3
    source = np.interp(time, [0, 1e-6, 1.002e-6, 3e-6, 3.002e-6, 5e-6, 5.002e-6, 7e-6, 7.002e-6, stop],
                       [0.5, 0.5, 0.6, 0.6, 0.5, 0.5, 0.5 + small, 0.5 + small, 0.5, 0.5])
    output = np.full_like(time, low)
    for (edge, size), response in zip(SETTLE_EDGES, responses):
        output = output + size * response(np.clip(time - edge, 0, None))
    return time, source, output


def write_settle(folder, time, source, output):
    write_table(folder / "settle.dat", ["time", "v(source)", "v(vout)"], [time, source, output])


def test_settle_post_gives_the_later_edge(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, *settle_run([exponential(40e-9), exponential(90e-9), exponential(30e-9), exponential(30e-9)]))
    code, figures, _ = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["rising_step_mv"] == pytest.approx(150, abs=0.01) and figures["falling_step_mv"] == pytest.approx(150, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(figures["falling_ns"])
    assert figures["settle_ns"] + 1 == pytest.approx(90 * math.log(1000), rel=0.02)
    assert figures["rising_ns"] + 1 == pytest.approx(40 * math.log(1000), rel=0.02)
    assert figures["small_rising_step_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["small_falling_step_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["small_rising_ns"] + 1 == pytest.approx(30 * math.log(1000), rel=0.03)
    assert figures["small_falling_ns"] + 1 == pytest.approx(30 * math.log(1000), rel=0.03)
    assert all(figures[name] == 0 for name in figures if name.endswith("overshoot_pct"))


def test_settle_post_times_the_small_steps_apart(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, *settle_run([exponential(40e-9), exponential(90e-9), exponential(30e-9), exponential(60e-9)]))
    code, figures, _ = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["small_rising_ns"] + 1 == pytest.approx(30 * math.log(1000), rel=0.03)
    assert figures["small_falling_ns"] + 1 == pytest.approx(60 * math.log(1000), rel=0.03)
    assert figures["settle_ns"] + 1 == pytest.approx(90 * math.log(1000), rel=0.02)


def test_settle_post_gives_no_figure_for_an_output_still_moving_before_the_first_step(tmp_path, monkeypatch, capsys):
    time, source, output = settle_run([exponential(40e-9), exponential(90e-9), exponential(30e-9), exponential(30e-9)])
    output = output + 1e-3 * np.exp(-time / 500e-9)
    write_settle(tmp_path, time, source, output)
    code, figures, out = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0 and not figures and "had not settled" in out


def test_settle_post_takes_an_output_settled_before_the_first_step(tmp_path, monkeypatch, capsys):
    time, source, output = settle_run([exponential(40e-9), exponential(90e-9), exponential(30e-9), exponential(30e-9)])
    output = output + 1e-3 * np.exp(-time / 40e-9)
    write_settle(tmp_path, time, source, output)
    code, figures, _ = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0 and figures["settle_ns"] + 1 == pytest.approx(90 * math.log(1000), rel=0.02)


@pytest.mark.parametrize("rise_tau, fall_tau", [(90e-9, 40e-9), (40e-9, 90e-9)], ids=["rising_later", "falling_later"])
def test_settle_post_reports_the_later_edge_in_either_order(rise_tau, fall_tau, tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, *settle_run([exponential(rise_tau), exponential(fall_tau), exponential(30e-9),
                                        exponential(30e-9)]))
    code, figures, _ = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["rising_ns"] + 1 == pytest.approx(rise_tau * 1e9 * math.log(1000), rel=0.02)
    assert figures["falling_ns"] + 1 == pytest.approx(fall_tau * 1e9 * math.log(1000), rel=0.02)
    later = "rising_ns" if rise_tau > fall_tau else "falling_ns"
    assert figures["settle_ns"] == pytest.approx(figures[later], rel=1e-9)
    assert figures["settle_ns"] + 1 == pytest.approx(90 * math.log(1000), rel=0.02)


def test_settle_post_ignores_the_small_steps_in_the_settling_time(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, *settle_run([exponential(40e-9), exponential(90e-9), exponential(30e-9), exponential(30e-9)]))
    _, quick, _ = run_post("settle", tmp_path, monkeypatch, capsys)
    write_settle(tmp_path, *settle_run([exponential(40e-9), exponential(90e-9), exponential(2e-6), exponential(2e-6)]))
    code, figures, out = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0 and "no figure" in out
    for name in ("rising_ns", "falling_ns", "settle_ns", "rising_step_mv", "falling_step_mv"):
        assert figures[name] == quick[name], name


@pytest.mark.parametrize("zetas", [(0.3, 0.6, 0.45, 0.8), (0.6, 0.3, 0.8, 0.45)])
def test_settle_post_gives_each_edge_its_overshoot(zetas, tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, *settle_run([second_order(zeta) for zeta in zetas]))
    code, figures, _ = run_post("settle", tmp_path, monkeypatch, capsys)
    names = ["rising_overshoot_pct", "falling_overshoot_pct", "small_rising_overshoot_pct", "small_falling_overshoot_pct"]
    assert code == 0
    for name, zeta in zip(names, zetas):
        assert figures[name] == pytest.approx(peak_percent(zeta), rel=0.01), name


def test_settle_post_without_the_small_steps_gives_no_figure(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, *two_steps(40e-9, 90e-9))
    code, figures, out = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0 and "settle_ns" not in figures and "no figure" in out


def test_settle_post_refuses_a_small_step_of_the_wrong_size(tmp_path, monkeypatch, capsys):
    time, source, output = settle_run([exponential(40e-9), exponential(90e-9), exponential(30e-9), exponential(30e-9)])
    output = output + 0.01 * np.clip(time - 5e-6, 0, None) / 2e-6 * (time < 7e-6)
    write_settle(tmp_path, time, source, output)
    code, figures, out = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0 and "settle_ns" in figures and "no figure" in out
    assert "small_rising_overshoot_pct" not in figures


def test_settle_post_gives_no_figure_for_a_dead_output(tmp_path, monkeypatch, capsys):
    time, source, _ = settle_run([exponential(40e-9)] * 4)
    write_settle(tmp_path, time, source, np.zeros_like(time))
    code, figures, out = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0 and "settle_ns" not in figures and "no figure" in out


def test_settle_post_gives_no_figure_for_an_inverted_output(tmp_path, monkeypatch, capsys):
    time, source, output = settle_run([exponential(40e-9)] * 4)
    write_settle(tmp_path, time, source, 1.5 - output)
    code, figures, out = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0 and "settle_ns" not in figures and "no figure" in out


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "absent.dat"])
def test_settle_post_fails_on_a_bad_file(case, tmp_path, monkeypatch, capsys):
    if (CASES / case).exists():
        (tmp_path / "settle.dat").write_bytes((CASES / case).read_bytes())
    code, figures, _ = run_post("settle", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures


def test_wakeup_post(tmp_path, monkeypatch, capsys):
    time, pd, vdd, output = wakeup_run(300e-9)
    write_table(tmp_path / "wakeup.dat", ["time", "v(pd)", "v(vdd)", "v(vout)"], [time, pd, vdd, output])
    code, figures, _ = run_post("wakeup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["wakeup_us"] == pytest.approx((1e-9 + 300e-9 * math.log(1000)) * 1e6, rel=0.01)


@pytest.mark.parametrize("stop, given", [(7.5e-6, True), (7e-6, False)])
def test_wakeup_post_needs_the_run_that_a_wakeup_at_the_limit_needs(stop, given, tmp_path, monkeypatch, capsys):
    time, pd, vdd, output = wakeup_run(300e-9, stop=stop, points=int(stop / 0.5e-9) + 1)
    write_table(tmp_path / "wakeup.dat", ["time", "v(pd)", "v(vdd)", "v(vout)"], [time, pd, vdd, output])
    code, figures, out = run_post("wakeup", tmp_path, monkeypatch, capsys)
    assert code == 0 and ("wakeup_us" in figures) == given
    if not given:
        assert "less than 6.25 us" in out


def test_wakeup_post_gives_no_figure_when_the_bias_never_starts(tmp_path, monkeypatch, capsys):
    time, pd, vdd, _ = wakeup_run(300e-9)
    write_table(tmp_path / "wakeup.dat", ["time", "v(pd)", "v(vdd)", "v(vout)"], [time, pd, vdd, np.full_like(time, 1e-4)])
    code, figures, out = run_post("wakeup", tmp_path, monkeypatch, capsys)
    assert code == 0 and "wakeup_us" not in figures and "function window" in out


def test_late_bias_post(tmp_path, monkeypatch, capsys):
    time, pd, vdd, arrive, output = late_bias_run(300e-9, waiting=0.02)
    write_table(tmp_path / "late_bias.dat", ["time", "v(pd)", "v(vdd)", "v(arrive)", "v(vout)", "i(vibias)"],
                [time, pd, vdd, arrive, output, np.where(arrive > 0.5, 10e-6, 0.0)])
    code, figures, _ = run_post("late_bias", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["late_bias_us"] == pytest.approx((1e-9 + 300e-9 * math.log(1000)) * 1e6, rel=0.01)
    assert figures["waiting_v"] == pytest.approx(0.02, rel=1e-3)


def test_late_bias_post_gives_no_figure_when_the_bias_is_blocked(tmp_path, monkeypatch, capsys):
    time, pd, vdd, arrive, _ = late_bias_run(300e-9)
    write_table(tmp_path / "late_bias.dat", ["time", "v(pd)", "v(vdd)", "v(arrive)", "v(vout)", "i(vibias)"],
                [time, pd, vdd, arrive, np.full_like(time, 1e-4), np.zeros_like(time)])
    code, figures, out = run_post("late_bias", tmp_path, monkeypatch, capsys)
    assert code == 0 and "late_bias_us" not in figures and "function window" in out


def test_no_bias_post(tmp_path, monkeypatch, capsys):
    time, pd, vdd, output, supply = no_bias_run(current=2.4e-6)
    output = output + 0.01 * np.exp(-((time - 3e-6) / 50e-9) ** 2)
    write_table(tmp_path / "no_bias.dat", ["time", "v(pd)", "v(vdd)", "v(vout)", "i(vdd)"], [time, pd, vdd, output, -supply])
    code, figures, _ = run_post("no_bias", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(2.4, rel=1e-3) and figures["vout_mv"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("bench", ["no_bias", "late_bias"])
@pytest.mark.parametrize("case", ["absent.dat", "garbled.dat", "empty.dat", "missing_column"])
def test_bias_posts_fail_on_a_missing_or_garbled_table(bench, case, tmp_path, monkeypatch, capsys):
    if case == "missing_column":
        time, pd, vdd, output, supply = no_bias_run()
        write_table(tmp_path / f"{bench}.dat", ["time", "v(pd)", "v(vout)"], [time, pd, output])
    elif (CASES / case).exists():
        (tmp_path / f"{bench}.dat").write_bytes((CASES / case).read_bytes())
    code, figures, _ = run_post(bench, tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures


@pytest.mark.parametrize("output", [0.9, 0.907])
def test_supply_post_averages_the_end_of_the_run(output, tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3e-6, 301)
    current = -np.where(time > 0.5e-6, 0.5e-3, 0.25e-3) - 0.1e-3 * np.sin(2 * math.pi * 1e6 * time)
    write_table(tmp_path / "supply.dat", ["time", "v(vout)", "i(vdd)"], [time, np.full_like(time, output), current])
    code, figures, _ = run_post("supply", tmp_path, monkeypatch, capsys)
    assert code == 0 and figures["idd_ma"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("drift, given", [(-7e-6, True), (9e-6, False), (-9e-6, False)])
def test_supply_post_gives_no_figure_for_a_drifting_current(drift, given, tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3e-6, 301)
    current = -(0.5e-3 + drift * (time - 2e-6) / 1e-6)
    write_table(tmp_path / "supply.dat", ["time", "v(vout)", "i(vdd)"], [time, np.full_like(time, 0.9), current])
    code, figures, out = run_post("supply", tmp_path, monkeypatch, capsys)
    assert code == 0 and ("idd_ma" in figures) == given
    if given:
        assert figures["idd_ma"] == pytest.approx(0.5, rel=1e-4)
    else:
        assert "has not settled" in out


def test_supply_post_gives_no_figure_for_a_dead_output(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3e-6, 301)
    write_table(tmp_path / "supply.dat", ["time", "v(vout)", "i(vdd)"], [time, np.zeros_like(time), np.full_like(time, -2e-6)])
    code, figures, _ = run_post("supply", tmp_path, monkeypatch, capsys)
    assert code == 0 and "idd_ma" not in figures


def powerdown_table(path, pd_level, vdd_current, pin_current, devices=None):
    devices = devices or {}
    time = np.linspace(0, 7e-6, 701)
    names = ["time", "v(pd)", "v(vdd)", "v(vout)", "i(vdd)", "i(vibias)", *devices]
    columns = [time, np.full_like(time, pd_level), np.full_like(time, 1.2), np.zeros_like(time),
               np.full_like(time, -vdd_current), np.full_like(time, pin_current)]
    columns += [np.full_like(time, value) for value in devices.values()]
    return write_table(path, names, columns)


def test_powerdown_post_adds_supply_and_pin(tmp_path, monkeypatch, capsys):
    powerdown_table(tmp_path / "powerdown.dat", 1.2, 0.3e-6, 0.05e-6)
    code, figures, _ = run_post("powerdown", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["ipd_ua"] == pytest.approx(0.35)
    assert figures["vdd_ua"] == pytest.approx(0.3) and figures["ibias_ua"] == pytest.approx(0.05)


@pytest.mark.parametrize("drift, given", [(9e-9, True), (-9e-9, True), (11e-9, False), (-11e-9, False)])
def test_powerdown_post_gives_no_figure_for_a_drifting_current(drift, given, tmp_path, monkeypatch, capsys):
    path = powerdown_table(tmp_path / "powerdown.dat", 1.2, 0.3e-6, 0.05e-6)
    table = measure.read_table(path)
    time = table.real("time")
    write_table(path, table.names, [table.real(name) for name in table.names[:4]]
                + [-(0.3e-6 + drift * (time - 6e-6) / 1e-6), table.real("i(vibias)")])
    code, figures, out = run_post("powerdown", tmp_path, monkeypatch, capsys)
    assert code == 0 and ("ipd_ua" in figures) == given
    if given:
        assert figures["ipd_ua"] == pytest.approx(0.35, rel=1e-4)
    else:
        assert "has not settled" in out


def test_powerdown_post_gives_no_figure_with_pd_low(tmp_path, monkeypatch, capsys):
    powerdown_table(tmp_path / "powerdown.dat", 0.0, 500e-6, 10e-6)
    code, figures, _ = run_post("powerdown", tmp_path, monkeypatch, capsys)
    assert code == 0 and "ipd_ua" not in figures


def test_decks_of_rows_probe_no_device():
    root = Path(__file__).resolve().parents[1]
    config = tomllib.loads((root / "signoff" / "nonquil.toml").read_text())
    limits = tomllib.loads((root / config["include"]).read_text())
    decks = {bench["name"]: bench["deck"] for bench in config["bench"] if "deck" in bench}
    used = {row["figure"].split(".")[0] for row in limits["spec"] + config.get("spec", [])}
    assert {"powerdown", "no_bias", "late_bias"} <= used and used <= set(decks) | {"model"}
    for name in sorted(used & set(decks)):
        assert "@" not in (root / decks[name]).read_text(), name

    # the model's decks hold @NAME@ fields that its testbench fills, and no device probe
    model_decks = sorted((root / "benches" / "model_decks").glob("*.spice"))
    assert len(model_decks) == 4
    for deck in model_decks:
        assert not re.search(r"@[a-z]\.|\[(ids|gm|gds|vdss)\]", deck.read_text(), re.IGNORECASE), deck.name


def path_currents(scale=1.0):
    """Distinct currents for the named paths, each spread over its vectors as the simulator signs them."""
    paths = {name: (index + 1) * 10e-9 * scale for index, name in enumerate(post.POWERDOWN_PATHS)}
    devices = {}
    for name, parts in post.POWERDOWN_PATHS.items():
        for vector, sign in parts:
            devices[vector] = devices.get(vector, 0) + sign * paths[name] / len(parts)
    return paths, devices


@pytest.mark.parametrize("share", [0.92, 1.0])
def test_powerdown_paths_give_each_path_and_the_share(share, tmp_path, monkeypatch, capsys):
    paths, devices = path_currents()
    total = sum(paths.values()) / share
    powerdown_table(tmp_path / "powerdown_paths.dat", 1.2, total - 0.1e-6, 0.1e-6, devices)
    code, figures, _ = run_post("powerdown_paths", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["ipd_ua"] == pytest.approx(total * 1e6, rel=1e-3)
    for name, current in paths.items():
        assert figures[f"{name}_ua"] == pytest.approx(current * 1e6, rel=1e-3), name
    assert figures["named_share_pct"] == pytest.approx(share * 100, rel=1e-3)


def test_powerdown_paths_take_a_well_junction_as_negative_bulk_current(tmp_path, monkeypatch, capsys):
    _, devices = path_currents()
    devices["@n.xdut.xamp.xout.xm6.nsg13_lv_pmos[ibe]"] = -12.5e-9
    devices["@n.xdut.xamp.xpd.xmcpf.nsg13_lv_pmos[ids]"] = 205e-9
    powerdown_table(tmp_path / "powerdown_paths.dat", 1.2, 2e-6, 0.1e-6, devices)
    code, figures, _ = run_post("powerdown_paths", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["m6_well_ua"] == pytest.approx(0.0125) and figures["pfold_clamp_ua"] == pytest.approx(0.205)


@pytest.mark.parametrize("share", [0.85, 1.2])
def test_powerdown_paths_give_no_figure_outside_the_share(share, tmp_path, monkeypatch, capsys):
    paths, devices = path_currents()
    total = sum(paths.values()) / share
    powerdown_table(tmp_path / "powerdown_paths.dat", 1.2, total - 0.1e-6, 0.1e-6, devices)
    code, figures, out = run_post("powerdown_paths", tmp_path, monkeypatch, capsys)
    assert code == 0 and "named_share_pct" not in figures and "no figure" in out


def test_powerdown_paths_give_no_figure_for_a_path_that_runs_backwards(tmp_path, monkeypatch, capsys):
    paths, devices = path_currents()
    vector, sign = post.POWERDOWN_PATHS["m6_well"][0]
    devices[vector] = -devices[vector]
    powerdown_table(tmp_path / "powerdown_paths.dat", 1.2, sum(paths.values()), 0.0, devices)
    code, figures, out = run_post("powerdown_paths", tmp_path, monkeypatch, capsys)
    assert code == 0 and "named_share_pct" not in figures and "no figure" in out


def test_powerdown_paths_fail_without_a_device_vector(tmp_path, monkeypatch, capsys):
    paths, devices = path_currents()
    del devices[post.POWERDOWN_PATHS["ibias_gate"][0][0]]
    powerdown_table(tmp_path / "powerdown_paths.dat", 1.2, sum(paths.values()), 0.0, devices)
    code, figures, _ = run_post("powerdown_paths", tmp_path, monkeypatch, capsys)
    assert code != 0 and "named_share_pct" not in figures


def test_powerdown_paths_give_no_figure_with_pd_low(tmp_path, monkeypatch, capsys):
    paths, devices = path_currents(scale=100)
    powerdown_table(tmp_path / "powerdown_paths.dat", 0.0, sum(paths.values()), 0.0, devices)
    code, figures, _ = run_post("powerdown_paths", tmp_path, monkeypatch, capsys)
    assert code == 0 and "named_share_pct" not in figures and "ipd_ua" not in figures


def test_post_refuses_an_unknown_bench_and_a_missing_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert post.main(["nobench"]) != 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["settle"]) != 0


def test_parallel_units_are_merged_and_series_units_are_not():
    netlist = measure.instances(NETLIST)
    found = [("xdut.xamp.xm1pb1", 3e-6), ("xdut.xamp.xm1pb2", 4e-6), ("xdut.xamp.xm6", 1e-6), ("xdut.xamp.xm7", 2e-6),
             ("xdut.xrf", 5.5e-6), ("xdut.xrg1", 1e-6), ("xdut.xrg2", 1e-6), ("xmbias", 0.5e-6)]
    merged = measure.parallel_units(found, netlist)
    assert merged[0] == ("xdut.xrf", 5.5e-6, 1)
    assert merged[1][0] == "xdut.xamp.xm1pb" and merged[1][1] == pytest.approx(5e-6) and merged[1][2] == 2
    assert ("xdut.xamp.xm6", 1e-6, 1) in merged and ("xdut.xamp.xm7", 2e-6, 1) in merged
    assert ("xdut.xrg1", 1e-6, 1) in merged and ("xdut.xrg2", 1e-6, 1) in merged
    assert ("xmbias", 0.5e-6, 1) in merged


def test_extracted_groups_on_other_nodes_keep_apart_names():
    netlist = measure.instances(""".subckt stage vdd vss a b
X0 a b vss vss sg13_lv_nmos w=8u l=4u
X1 a b vss vss sg13_lv_nmos w=8u l=4u
X2 b a vss vss sg13_lv_nmos w=8u l=4u
X3 b a vss vss sg13_lv_nmos w=8u l=4u
.ends stage
xfc vdd 0 n1 n2 stage
""")
    found = [("xfc.x0", 1e-6), ("xfc.x1", 1e-6), ("xfc.x2", 2e-6), ("xfc.x3", 2e-6)]
    merged = measure.parallel_units(found, netlist)
    assert [name for name, _, _ in merged] == ["xfc.x2", "xfc.x0"]
    assert merged[0][1] == pytest.approx(2 ** 1.5 * 1e-6) and merged[0][2] == 2


def test_parallel_units_without_a_netlist_stay_apart():
    found = [("xdut.xm1", 3e-6), ("xdut.xm2", 4e-6)]
    assert measure.parallel_units(found, {}) == [("xdut.xm2", 4e-6, 1), ("xdut.xm1", 3e-6, 1)]


NETLIST = """* two levels
.subckt amp vdd vss in out
xm1pb1 out in vdd vdd sg13_lv_pmos w=4u l=1u
xm1pb2 out in vdd
+ vdd sg13_lv_pmos w=4u l=1u
xm6 out in vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xm7 out in vss vss sg13_lv_nmos w=4u l=1u
.ends
.subckt top vdd vss in out
xamp vdd vss in out amp
xrf out fb vss rppd w=2u l=20u
xrg1 fb mid vss rppd w=2u l=20u
xrg2 mid vss vss rppd w=2u l=20u
.ends
xdut vdd 0 in out top
xmbias bias reference bench bench sg13_lv_pmos w=10u l=2u
.control
xdut is not an instance here
.endc
"""
