import math
import re
from pathlib import Path

import numpy as np

FUNCTION_WINDOW = (0.8955, 0.9045)
LIVE_WINDOW = (0.8, 1.0)


def trapezoid(value, scale):
    return float(np.sum((value[1:] + value[:-1]) * np.diff(scale)) / 2)


class MeasureError(Exception):
    """The simulator's output is missing, short or unreadable."""


class NotEstablished(Exception):
    """The circuit did not show what the figure needs, so no figure is given."""


# wrdata tables

class Table:
    def __init__(self, names, data):
        self.names, self.data = names, data

    def __len__(self):
        return self.data.shape[0]

    def real(self, name):
        if name not in self.names:
            raise MeasureError(f"no column {name} (there are {len(self.names)} columns)")
        return self.data[:, self.names.index(name)]

    def complex(self, name):
        first = self.names.index(name) if name in self.names else -1
        if first < 0 or first + 1 >= len(self.names) or self.names[first + 1] != name:
            raise MeasureError(f"no complex column {name}")
        return self.data[:, first] + 1j * self.data[:, first + 1]


def _names(header, columns):
    words = header.split()
    if len(words) == columns:
        return words
    # the kit's resistors name their noise generators with spaces (nr1_body thermal noise)
    names = []
    for word in words:
        if re.match(r"(frequency|time|[io]noise_)", word) or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    if len(names) != columns:
        raise MeasureError(f"the header names {len(names)} columns and the rows hold {columns}")
    return names


def read_table(path, rows=2):
    """A table written by wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 1 + rows:
        raise MeasureError(f"{path} holds {max(0, len(lines) - 1)} rows, fewer than {rows}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or any(len(line.split()) != data.shape[1] for line in lines[1:]):
        raise MeasureError(f"{path} has rows of different lengths")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = Table(_names(lines[0], data.shape[1]), data)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {table.names[0]} does not increase")
    return table


# time domain

def crossing(time, value, level, rising, after=-math.inf):
    """First time after 'after' at which value passes level in the given direction."""
    above = value > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if (above[index] and not above[index - 1]) if rising else (above[index - 1] and not above[index]):
            t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise NotEstablished(f"the signal never {'rises above' if rising else 'falls below'} {level:.4g} after {after:.4g} s")


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, value))


def average(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s does not lie in the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(trapezoid(samples, points) / (stop - start))


def steady_average(time, value, start, stop, within):
    """Average from start to stop, once the averages of its two halves differ by no more than within."""
    middle = (start + stop) / 2
    first, second = average(time, value, start, middle), average(time, value, middle, stop)
    if abs(second - first) > within:
        raise NotEstablished(f"the average moves from {first:.5g} to {second:.5g} between the halves of {start:.4g} to "
                             f"{stop:.4g} s, by more than {within:.3g}, so it has not settled")
    return (first + second) / 2


def check_steady(time, value, start, stop, band):
    """The value stays within band of its value at stop from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s does not lie in the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"only {inside.sum()} samples between {start:.4g} and {stop:.4g} s")
    moved = float(np.abs(value[inside] - value_at(time, value, stop)).max())
    if moved > band:
        raise NotEstablished(f"the output moves {moved * 1e3:.4g} mV between {start:.4g} and {stop:.4g} s, more than "
                             f"{band * 1e3:.4g} mV, so it had not settled")


def settling_time(time, value, start, stop, band, quiet=0.2):
    """Time from start until value stays within band of its value at stop.

    The output must be inside the band for the last share 'quiet' of the window, or the final value is not
    trusted to be final.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s does not lie in the run")
    final = value_at(time, value, stop)
    inside = (time >= start) & (time <= stop)
    times, errors = time[inside], np.abs(value[inside] - final)
    if len(times) < 10:
        raise MeasureError(f"only {len(times)} samples between {start:.4g} and {stop:.4g} s")
    outside = np.nonzero(errors > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        raise NotEstablished(f"the output is still outside the band at {stop:.4g} s")
    t0, t1, e0, e1 = times[last], times[last + 1], errors[last], errors[last + 1]
    settled = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    if settled > stop - quiet * (stop - start):
        raise NotEstablished(f"the output leaves the band at {settled:.4g} s, inside the last {quiet:.0%} of the window, "
                             "so its final value is not established")
    return settled - start


def check_window(final, window=FUNCTION_WINDOW):
    low, high = window
    if not low <= final <= high:
        raise NotEstablished(f"the final output {final:.5g} V lies outside the function window {low} to {high} V")


def check_step(size, expected, tolerance=0.01):
    if not abs(size - expected) <= tolerance * abs(expected):
        raise NotEstablished(f"the output step is {size * 1e3:.4g} mV, not {expected * 1e3:.4g} mV within {tolerance:.0%}")


def step_pair(time, source, low, high, after=-math.inf):
    """Times of the source's first up edge after 'after' and of the down edge after it, at the level halfway
    between low and high."""
    middle = (low + high) / 2
    up = crossing(time, source, middle, True, after)
    return up, crossing(time, source, middle, False, after=up)


def step_edges(time, source, output, stop=None):
    """Times of the source's up and down edges at mid level, and the output's size of step up and of step down.

    Each final value is the output just before the next edge, or at stop, by default the end of the run.
    """
    stop = time[-1] if stop is None else stop
    up, down = step_pair(time, source, source.min(), source.max())
    if not down < stop <= time[-1]:
        raise MeasureError(f"the steps end at {stop:.4g} s, outside {down:.4g} to {time[-1]:.4g} s")
    before = value_at(time, output, up - 0.01 * (down - up))
    high = value_at(time, output, down - 0.01 * (down - up))
    return up, down, high - before, high - value_at(time, output, stop)


def step_settling(time, source, output, band, expected, quiet=0.2, stop=None):
    """Settling of an up step and the down step after it, timed from the source's mid level, in seconds."""
    stop = time[-1] if stop is None else stop
    up, down, *steps = step_edges(time, source, output, stop)
    for size in steps:
        check_step(size, expected)
    if stop - down < 0.5 * (down - up):
        raise NotEstablished("the run ends too soon after the down step")
    rising = settling_time(time, output, up, down - 0.01 * (down - up), band, quiet)
    falling = settling_time(time, output, down, stop, band, quiet)
    return rising, falling


def overshoot(time, value, before, stop, rising):
    """How far a step passes its final value, in % of the step.

    The step starts from the value at before and ends at the value at stop, and must move the given way.
    A step that never passes its final value gives 0.
    """
    if not time[0] <= before < stop <= time[-1]:
        raise MeasureError(f"the step {before:.4g} to {stop:.4g} s does not lie in the run")
    initial, final = value_at(time, value, before), value_at(time, value, stop)
    size = final - initial
    if size == 0 or (size > 0) != rising:
        raise NotEstablished(f"the output moves {size * 1e3:.4g} mV on a step that should {'rise' if rising else 'fall'}")
    inside = (time > before) & (time < stop)
    if inside.sum() < 10:
        raise MeasureError(f"only {inside.sum()} samples between {before:.4g} and {stop:.4g} s")
    beyond = (value[inside] - final) if rising else (final - value[inside])
    return max(0.0, float(beyond.max())) / abs(size) * 100


def start_time(time, output, release, band, least_run, window=FUNCTION_WINDOW, quiet=0.2, parked=0.05):
    """From release, with the output parked, to the output staying within band of its final value."""
    if value_at(time, output, release) > parked:
        raise NotEstablished(f"the output is {value_at(time, output, release):.4g} V at release, so it was not parked")
    if time[-1] - release < least_run:
        raise NotEstablished(f"the run lasts {(time[-1] - release) * 1e6:.3g} us after release, less than {least_run * 1e6:.3g} us")
    check_window(output[-1], window)
    return settling_time(time, output, release, time[-1], band, quiet)


def wakeup_time(time, pd, vdd, output, band, least_run, window=FUNCTION_WINDOW, quiet=0.2, parked=0.05):
    """From pd falling through vdd/2 to the output staying within band of its final value."""
    release = crossing(time, pd - vdd / 2, 0.0, False)
    return start_time(time, output, release, band, least_run, window, quiet, parked)


def late_bias_time(time, pd, vdd, arrive, output, band, least_run, window=FUNCTION_WINDOW, quiet=0.2, parked=0.05):
    """The highest output between pd's release and the bias current's arrival, and the time from that arrival to
    the output staying within band of its final value.

    arrive steps from 0 to 1 as the bench current is switched on, and must do so after pd falls through vdd/2.
    """
    release = crossing(time, pd - vdd / 2, 0.0, False)
    arrival = crossing(time, arrive, 0.5, True)
    if arrival <= release:
        raise NotEstablished(f"the bias current arrives at {arrival * 1e6:.4g} us, not after pd's release at {release * 1e6:.4g} us")
    waiting = (time >= release) & (time <= arrival)
    highest = float(np.max(output[waiting])) if waiting.any() else value_at(time, output, arrival)
    return highest, start_time(time, output, arrival, band, least_run, window, quiet, parked)


def held_state(time, pd, vdd, output, supply, span=1e-6, drift=0.1e-6):
    """The highest output over a run with pd low throughout, and the supply current averaged over its last span.

    The supply current of the last span must lie within drift of the span before it, or the state has not
    settled.
    """
    if np.any(pd > vdd / 2):
        raise NotEstablished("pd is not low over the whole run")
    stop = time[-1]
    if stop - time[0] < 2 * span:
        raise NotEstablished(f"the run lasts {(stop - time[0]) * 1e6:.3g} us, less than {2 * span * 1e6:.3g} us")
    current = average(time, supply, stop - span, stop)
    before = average(time, supply, stop - 2 * span, stop - span)
    if abs(current - before) > drift:
        raise NotEstablished(f"the supply current moves from {before * 1e6:.4g} to {current * 1e6:.4g} uA over the last two "
                             f"spans of {span * 1e6:.3g} us, so it has not settled")
    return float(np.max(output)), current


def glitch_recovery(time, pd, vdd, output, band, least_run, window=FUNCTION_WINDOW, quiet=0.2):
    """Lowest output after a pd pulse, and the time from its falling edge to the output staying within band."""
    start = crossing(time, pd - vdd / 2, 0.0, True)
    release = crossing(time, pd - vdd / 2, 0.0, False, after=start)
    before = value_at(time, output, start)
    check_window(before, window)
    if time[-1] - release < least_run:
        raise NotEstablished(f"the run lasts {(time[-1] - release) * 1e6:.3g} us after the pulse, less than {least_run * 1e6:.3g} us")
    check_window(output[-1], window)
    lowest = float(np.min(output[time >= start]))
    return release - start, lowest, settling_time(time, output, release, time[-1], band, quiet)


# loop gain

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios of a double injection."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """Phase margin in degrees and gain margin in dB of a loop gain that is real and positive at low frequency.

    The phase margin is the least over every crossing of 0 dB. Where the phase never reaches -180 degrees, the
    gain margin is the largest drop below 0 dB that the sweep shows, and the third value says so.
    """
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise NotEstablished(f"the loop gain has a phase of {phase[0]:.3g} degrees at {frequency[0]:.3g} Hz, so the feedback is not negative")
    if decibels[0] <= 0:
        raise NotEstablished(f"the loop gain is {decibels[0]:.3g} dB at {frequency[0]:.3g} Hz, below 0 dB from the start")
    if decibels[-1] >= 0:
        raise NotEstablished(f"the loop gain is still {decibels[-1]:.3g} dB at {frequency[-1]:.3g} Hz")
    logf = np.log10(frequency)
    found = []
    for index in np.nonzero(np.diff(np.sign(decibels)) != 0)[0]:
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        found.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    phase_margin = min(found)
    below = np.nonzero(np.diff(np.sign(phase + 180)) < 0)[0]
    if not len(below):
        first = np.nonzero(decibels < 0)[0][0]
        return phase_margin, float(-decibels[first:].min()), False
    index = below[0]
    share = (phase[index] + 180) / (phase[index] - phase[index + 1])
    at = logf[index] + share * (logf[index + 1] - logf[index])
    return phase_margin, float(-np.interp(at, logf[index:index + 2], decibels[index:index + 2])), True


# noise

def integrated(frequency, density):
    """rms of a noise density over the sweep, integrated as power against log frequency."""
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise sweep needs two or more rising, positive frequencies")
    power = density ** 2 * frequency
    return float(math.sqrt(trapezoid(power, np.log(frequency))))


def devices(names):
    """{device: column} of the noise generators that are whole devices, each listed once."""
    spectra = [name[len("onoise_"):] for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    found = {}
    for name in spectra:
        if not any(name.startswith(other + "_") for other in spectra if other != name):
            found.setdefault(name, "onoise_" + name)
    return found


def label(device):
    """The instance path of a device, without the simulator's letter and the kit's inner device."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return ".".join(parts[:-1] if len(parts) > 1 else parts)


def instances(text):
    """{subcircuit: {instance: (cell, nodes, parameters)}} of the x lines of a netlist; the top level is ""."""
    found, inside, control = {"": {}}, "", False
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        control = first == ".control" or control and first != ".endc"
        if control:
            continue
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            found.setdefault(inside, {})
        elif first == ".ends":
            inside = ""
        elif first.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            parameters = tuple(sorted(word.lower() for word in words[1:] if "=" in word))
            if plain:
                found[inside][first] = (plain[-1].lower(), tuple(plain[:-1]), parameters)
    return found


def parallel_units(found, netlist):
    """Contributors with parallel unit instances merged: same cell, nodes and parameters under one parent.

    Returns [(name, rms, units)], largest first. A name that the netlist does not hold stays as it is.
    """
    groups = {}
    for name, rms in found:
        parts, cell, key = name.split("."), "", None
        for part in parts:
            entry = netlist.get(cell, {}).get(part.lower())
            if entry is None:
                key = None
                break
            cell, key = entry[0], entry
        group = (".".join(parts[:-1]), key) if key else (name, None)
        groups.setdefault(group, []).append((name, rms))
    merged = []
    for members in groups.values():
        names = [name.split(".")[-1] for name, _ in members]
        stem = re.sub(r"\d+$", "", names[0]) if len(members) > 1 else names[0]
        if not all(name.startswith(stem) for name in names) or not stem:
            stem = names[0]
        whole = ".".join(members[0][0].split(".")[:-1] + [stem])
        merged.append([whole, math.sqrt(sum(rms ** 2 for _, rms in members)), len(members), members[0][0]])

    # an extracted block numbers its devices x0, x1 and so on, so groups on other nodes share a stem
    stems = [item[0] for item in merged]
    for item in merged:
        if stems.count(item[0]) > 1:
            item[0] = item[3]
    return sorted(((name, rms, units) for name, rms, units, _ in merged), key=lambda item: -item[1])


def contributors(table):
    """[(instance, input-referred rms)], largest first, and the input-referred total."""
    frequency = table.real(table.names[0])
    output, total = table.real("onoise_spectrum"), table.real("inoise_spectrum")
    if np.any(total <= 0):
        raise MeasureError("the input-referred density is zero or negative")
    gain = output / total
    found = {}
    for device, column in devices(table.names).items():
        found[label(device)] = found.get(label(device), 0) + integrated(frequency, table.real(column) / gain) ** 2
    whole = integrated(frequency, total)
    summed = math.sqrt(sum(found.values()))
    if abs(summed - whole) > 0.02 * whole:
        raise MeasureError(f"the devices add up to {summed:.4g} Vrms, the total is {whole:.4g} Vrms")
    return sorted(((name, math.sqrt(power)) for name, power in found.items()), key=lambda item: -item[1]), whole
