import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from measure import MeasureError, integrated, read_table
from model import kit, nonquil
from model.parameters import ModelError, parse

DECKS = ROOT / "benches" / "model_decks"
REFERENCE = 0.6
SLEW_DRIVE = 0.1
OFFSET_RANGE = 50e-3
LOAD_CAPACITANCE = 10e-12
LOW_FREQUENCY = 10.0
MID_FREQUENCY = 1e5
ZERO_FREQUENCY = 1e6
LEAST_BAND = 1e3
MOST_BAND = 1e6
FLICKER_EXPONENTS = np.arange(0.5, 1.501, 0.005)
# the interpolated levels must hold once simulated: vout at its target, out1 with no current
BALANCE_LIMIT = 1e-6
LEVEL_LIMIT = 1e-3

# each side of a matched group is the first stage's devices with its gate net and this net on the channel
STAGE = "folded_cascode"
STAGE_INSTANCE = "xfc"
MATCHED = {
    "input_pair": (("inp", "fold_p"), ("inn", "fold_n")),
    "folding_source": (("pfold", "fold_p"), ("pfold", "fold_n")),
    "mirror": (("mir_in", "mir_out"), ("mir_in", "mir_in")),
}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)


class BenchError(Exception):
    pass


# ngspice

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file, {os.environ[name]}")
    return Path(os.environ["SIGNOFF_DIR"])


def deck(name, values):
    text = (DECKS / f"{name}.spice").read_text()
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": str(ROOT), **values}
    for key, value in values.items():
        text = text.replace(f"@{key}@", f"{value:.9g}" if isinstance(value, float) else str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{name}.spice: no value for {', '.join(sorted(set(left)))}")
    return text


def simulate(folder, name, values):
    (folder / f"{name}.cir").write_text(deck(name, values))
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name}.cir with exit {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE):
            raise BenchError(f"{name}.cir: {line.strip()}")
    return log


def printed(log, name):
    """The last value that the deck printed under name; every name must appear exactly as printed."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not found:
        raise MeasureError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# fits and port parameters

def at(frequency, value, where):
    """value at frequency where, interpolated on log frequency; where must lie inside the sweep."""
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasureError(f"{where:.4g} Hz lies outside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    scale = np.log(frequency)
    return np.interp(np.log(where), scale, value.real) + 1j * np.interp(np.log(where), scale, value.imag)


def flicker_fit(frequency, density):
    """White level, flicker coefficient and exponent of S(f) = white + flicker / f**exponent.

    density is in V^2/Hz. The fit weighs every point by its own level, so each decade counts alike.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 4 or len(frequency) != len(density):
        raise MeasureError("a noise fit needs four or more points with a density each")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("the noise sweep's frequencies must be positive and rise")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("a noise density is zero, negative or not finite")

    target = np.ones_like(frequency)
    best = None
    for exponent in FLICKER_EXPONENTS:
        basis = np.column_stack([np.ones_like(frequency), frequency ** -exponent]) / density[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, target, rcond=None)

        # a term that comes out negative is dropped and the other fitted alone
        if white < 0 or flicker < 0:
            keep = 1 if white < 0 else 0
            single = basis[:, keep] @ target / (basis[:, keep] @ basis[:, keep])
            white, flicker = (single, 0.0) if keep == 0 else (0.0, single)

        error = float(np.sqrt(np.mean((basis @ [white, flicker] - 1) ** 2)))
        if best is None or error < best[3]:
            best = (float(white), float(flicker), float(exponent), error)
    return best


def lag_frequency(frequency, value, degrees=45):
    """The lowest frequency at which value lags its low-frequency phase by degrees."""
    lag = -np.degrees(np.unwrap(np.angle(value / value[0])))
    beyond = np.nonzero(lag >= degrees)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise MeasureError(f"the phase does not pass {degrees} degrees of lag inside the sweep")
    index = beyond[0]
    share = (degrees - lag[index - 1]) / (lag[index] - lag[index - 1])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def series_rc(admittance, omega):
    """R and C of a series RC branch from its admittance at one angular frequency."""
    impedance = 1 / admittance
    if impedance.real <= 0 or impedance.imag >= 0:
        raise MeasureError(f"the branch impedance {impedance:.4g} Ohm is not a series RC")
    return float(impedance.real), float(-1 / (omega * impedance.imag))


def sweeps(folder, names):
    """The AC tables of one block, which must share their frequencies."""
    tables = [read_table(folder / name, rows=20) for name in names]
    frequency = tables[0].real("frequency")
    for name, table in zip(names[1:], tables[1:]):
        if len(table) != len(frequency) or np.any(table.real("frequency") != frequency):
            raise MeasureError(f"{name} was swept at other frequencies than {names[0]}")
    return frequency, tables


def fitted_noise(folder, name):
    noise = read_table(folder / name, rows=20)
    return flicker_fit(noise.real("frequency"), noise.real("inoise_spectrum") ** 2)


def first_stage(folder, log):
    frequency, (gm_table, y_table, inputs) = sweeps(folder, ("stage_gm.dat", "stage_y.dat", "stage_input.dat"))

    # the source drives out1 through rmeas, and the stage takes -i(vhold) of it
    output_admittance = -y_table.complex("i(vhold)") / y_table.complex("v(out1)")
    # with out1 nearly held, the stage's current leaves through rmeas into vhold
    transconductance = gm_table.complex("i(vhold)") + output_admittance * gm_table.complex("v(out1)")

    gm = at(frequency, transconductance, LOW_FREQUENCY)
    y1 = at(frequency, output_admittance, LOW_FREQUENCY)
    y1_mid = at(frequency, output_admittance, MID_FREQUENCY)
    if gm.real >= 0:
        raise MeasureError(f"the first stage does not invert from inp to out1 (gm {gm.real:.4g} S)")
    if y1.real <= 0 or y1_mid.imag <= 0:
        raise MeasureError(f"out1 does not look like a resistor and a capacitor ({y1:.4g} S)")
    gm1 = -gm.real

    # inn driven alone with out1 held, so the gates show without the Miller effect of out1
    input_capacitance = -at(frequency, inputs.complex("i(vinn)"), MID_FREQUENCY).imag / (2 * math.pi * MID_FREQUENCY)
    if input_capacitance <= 0:
        raise MeasureError(f"inn shows {input_capacitance * 1e15:.3g} fF, which is no gate")

    white, flicker, exponent, fit_error = fitted_noise(folder, "stage_noise.dat")

    balance = printed(log, "balance_a") / gm1
    if abs(balance) > BALANCE_LIMIT:
        raise MeasureError(f"at the balanced inn the stage still needs {balance * 1e6:.3g} uV at its inputs to hold out1")

    return {
        "transconductance_s": gm1,
        "output_resistance_ohm": float(1 / y1.real),
        "output_capacitance_f": float(y1_mid.imag / (2 * math.pi * MID_FREQUENCY)),
        "noise_white_v2_hz": white,
        "noise_flicker_v2": flicker,
        "noise_flicker_exponent": exponent,
        "output_current_max_a": min(abs(printed(log, "rising_a")), abs(printed(log, "falling_a"))),
        # inn balances at inp + Vos1, so Vos1 is the source in series with inp and vout = G (vin + Vos1)
        "input_offset_v": printed(log, "balanced_v") - REFERENCE,
        # the folding and mirror nodes, seen as one pole where the transconductance lags 45 degrees
        "second_pole_hz": lag_frequency(frequency, transconductance),
        "input_capacitance_f": float(input_capacitance),
    }, fit_error


def output_stage(folder, log, feedback, gm1):
    frequency, (forward, backward) = sweeps(folder, ("output_y21.dat", "output_y22.dat"))

    # vout at AC ground: the stage's current into vout passes vsense into the 1 F shunt
    y11 = -forward.complex("i(vdrive)") / forward.complex("v(out1)")
    y21 = forward.complex("i(vsense)") / forward.complex("v(out1)")
    # vout driven through vsense: the branch to out1 returns through vdrive
    branch = backward.complex("i(vdrive)") / backward.complex("v(vout)")
    y22 = -backward.complex("i(vsense)") / backward.complex("v(vout)")

    gm = at(frequency, y21, LOW_FREQUENCY)
    if gm.real >= 0:
        raise MeasureError(f"the output stage does not invert from out1 to vout (y21 {gm.real:.4g} S)")
    omega_mid, omega_zero = 2 * math.pi * MID_FREQUENCY, 2 * math.pi * ZERO_FREQUENCY
    zero_resistance, compensation = series_rc(at(frequency, branch, ZERO_FREQUENCY), omega_zero)
    branch_mid = at(frequency, branch, MID_FREQUENCY)

    # vout also carries the divider and the 10 pF load, which the model adds back
    conductance = at(frequency, y22, LOW_FREQUENCY).real - 1 / feedback["input_resistance_ohm"]
    if conductance <= 0:
        raise MeasureError("the output stage's own conductance is not positive once the divider is taken out")

    # below 1 MHz the nsink filter lets M7's gate follow vout through its overlap, which shows as
    # some 40 pF at vout, so the capacitance that sets p2 is read at the loop's crossover, beta gm1 / Cc
    omega_cross = feedback["ratio"] * gm1 / compensation
    crossover = omega_cross / (2 * math.pi)
    own = (at(frequency, y22, crossover).imag - at(frequency, branch, crossover).imag) / omega_cross - LOAD_CAPACITANCE
    if own <= 0:
        raise MeasureError(f"vout holds {own * 1e15:.3g} fF once the Cc branch and the load are taken out")

    white, flicker, exponent, fit_error = fitted_noise(folder, "output_noise.dat")

    return {
        "transconductance_s": float(-gm.real),
        "output_resistance_ohm": float(1 / conductance),
        "input_capacitance_f": float((at(frequency, y11, MID_FREQUENCY).imag - branch_mid.imag) / omega_mid),
        "output_capacitance_f": float(own),
        "compensation_capacitance_f": compensation,
        "zero_resistance_ohm": zero_resistance,
        "noise_white_v2_hz": white,
        "noise_flicker_v2": flicker,
        "noise_flicker_exponent": exponent,
        "sink_current_a": printed(log, "sink_a"),
    }, fit_error


def divider(log):
    ratio, input_ohm, fb_ohm = printed(log, "ratio"), printed(log, "input_ohm"), printed(log, "fb_ohm")
    if not 0 < ratio < 1 or input_ohm <= 0 or fb_ohm <= 0:
        raise MeasureError(f"the divider reads ratio {ratio:.4g}, {input_ohm:.4g} Ohm in and {fb_ohm:.4g} Ohm at fb")
    return {"ratio": ratio, "resistance_ohm": fb_ohm, "input_resistance_ohm": input_ohm}


def drive_level(log, target):
    """out1 that the output stage needs for vout at target, once the op at that level confirms it."""
    drive, vout = printed(log, "drive_v"), printed(log, "vout_v")
    if abs(vout - target) > LEVEL_LIMIT:
        raise MeasureError(f"the output stage driven at {drive:.5g} V puts vout at {vout:.5g} V, not {target:.5g} V")
    return drive


# matched devices of the first stage

def subcircuit(text, name):
    """Lines of one subcircuit of a netlist, each continuation joined to its line."""
    lines, inside, seen = [], False, False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if seen:
                raise MeasureError(f"the netlist defines {name} twice")
            inside = seen = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("+"):
            if not lines:
                raise MeasureError(f"{name} opens with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        elif inside:
            lines.append(line)
    if not seen or inside:
        raise MeasureError(f"the netlist has no whole subcircuit {name}")
    return lines


def transistor(line):
    """Name, model, gate, channel nets and gate area m W L in um^2 of a kit MOS line, or None for another line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or not MOS.fullmatch(fields[5]):
        return None
    drain, gate, source = fields[1:4]
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise MeasureError(f"{fields[0]}: {field} is no parameter")
        values[key.lower()] = value
    if "w" not in values or "l" not in values:
        raise MeasureError(f"{fields[0]} gives no w and l")
    try:
        multiplier = float(values.get("m", "1"))
    except ValueError:
        raise MeasureError(f"{fields[0]}: m = {values['m']} is not a number") from None
    try:
        area = multiplier * kit.microns(fields[0], values["w"]) * kit.microns(fields[0], values["l"])
    except ModelError as error:
        raise MeasureError(str(error)) from None
    if not area > 0:
        raise MeasureError(f"{fields[0]} has no gate area")
    return fields[0].lower(), fields[5].lower(), gate.lower(), {drain.lower(), source.lower()}, area


def matched_devices(text, groups=MATCHED):
    """The devices of both sides of every matched group, as (name, model, area) by group.

    Every device of a group must be of one model and one area, so that a side's sigma follows its
    whole area, and both sides must hold as many.
    """
    found = {group: ([], []) for group in groups}
    for line in subcircuit(text, STAGE):
        device = transistor(line)
        if device is None:
            continue
        name, model, gate, channel, area = device
        for group, sides in groups.items():
            for index, (side_gate, side_net) in enumerate(sides):
                if gate == side_gate and side_net in channel:
                    found[group][index].append((name, model, area))
    for group, sides in found.items():
        if not sides[0] or len(sides[0]) != len(sides[1]):
            raise MeasureError(f"{group} has {len(sides[0])} and {len(sides[1])} devices on its sides")
        units = {(model, round(area, 9)) for side in sides for _, model, area in side}
        if len(units) != 1:
            raise MeasureError(f"{group} is not built of one unit: {sorted(units)}")
    return found


def device_probes(found, instance=STAGE_INSTANCE):
    """Control lines that sum gm and the drain current over each side and print them."""
    lines = []
    for group, sides in found.items():
        for index, side in enumerate(sides):
            label = f"{group}_{index}"
            lines += [f"let {label}_gm_s = 0", f"let {label}_ids_a = 0"]
            for name, model, _ in side:
                probe = f"@n.{instance}.{name}.n{model}"
                lines += [f"let {label}_gm_s = {label}_gm_s + {probe}[gm]",
                          f"let {label}_ids_a = {label}_ids_a + abs({probe}[ids])"]
            lines.append(f"print {label}_gm_s {label}_ids_a")
    return "\n".join(lines)


def matched_sides(log, found):
    """Each side's device, gate area, gm and current at the first stage's balanced operating point."""
    groups = {}
    for group, sides in found.items():
        groups[group] = []
        for index, side in enumerate(sides):
            gm, current = printed(log, f"{group}_{index}_gm_s"), printed(log, f"{group}_{index}_ids_a")
            if gm <= 0 or current <= 0:
                raise MeasureError(f"side {index} of {group} reads gm {gm:.4g} S and {current:.4g} A")
            groups[group].append({"device": side[0][1], "area_um2": sum(area for _, _, area in side),
                                  "transconductance_s": gm, "current_a": current})
    return groups


# runs

def measure(folder, netlist):
    buffer_log = simulate(folder, "buffer", {"VIN": REFERENCE})
    vin, vout = printed(buffer_log, "vin_v"), printed(buffer_log, "vout_v")
    if abs(vout - 0.9) > 0.1:
        raise MeasureError(f"the buffer's vout sits at {vout:.4g} V, so the transistors give no noise to compare")
    noise = read_table(folder / "buffer_noise.dat", rows=20)
    transistors = {"vin": vin, "vout": vout, "noise": integrated(noise.real("frequency"), noise.real("inoise_spectrum"))}

    # the blocks are biased from the reference and the target alone, never from the buffer's run
    target = nonquil.IDEAL_GAIN * REFERENCE
    divider_log = simulate(folder, "divider", {"VOUT": target})
    output_log = simulate(folder, "output_stage", {"VIN": REFERENCE, "VOUT": target,
                                                   "VDD": float(os.environ["SIGNOFF_VDD"])})
    drive = drive_level(output_log, target)
    found = matched_devices(Path(netlist).read_text(errors="replace"))
    stage_log = simulate(folder, "first_stage", {
        "VIN": REFERENCE, "OUT1": drive, "VOUT": target, "DEVICES": device_probes(found),
        "INN_LOW": REFERENCE - OFFSET_RANGE, "INN_HIGH": REFERENCE + OFFSET_RANGE,
        "VIN_HIGH": REFERENCE + SLEW_DRIVE, "VIN_LOW": REFERENCE - SLEW_DRIVE})

    feedback = divider(divider_log)
    stage, stage_fit = first_stage(folder, stage_log)
    output, output_fit = output_stage(folder, output_log, feedback, stage["transconductance_s"])
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
        "first_stage": stage,
        "output_stage": output,
        "divider": feedback,
        "matched_groups": matched_sides(stage_log, found),
        "load_capacitance_f": LOAD_CAPACITANCE,
        "input_v": REFERENCE,
    }
    return parameters, transistors, {"first_stage_fit_pct": 100 * stage_fit, "output_stage_fit_pct": 100 * output_fit}


def main():
    try:
        folder = environment()
        parameters, transistors, fits = measure(folder, os.environ["SIGNOFF_NETLIST"])
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
        figures = nonquil.figures(parse(parameters, str(folder / "parameters.json")))
    except (BenchError, MeasureError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in fits.items():
        print(f"{name} = {value:.3g}")
    for name, value in figures.items():
        print(f"model_{name} = {value:.5g}")
    print(f"transistor_vout_v = {transistors['vout']:.6g}")
    print(f"transistor_offset_mv = {(transistors['vout'] - nonquil.IDEAL_GAIN * transistors['vin']) * 1e3:.5g}")
    print(f"transistor_uvrms = {transistors['noise'] * 1e6:.5g}")
    print(f"noise_error_db = {abs(20 * math.log10(figures['noise_uvrms'] * 1e-6 / transistors['noise'])):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
