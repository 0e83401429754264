import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import nonquil
from model.parameters import ModelError, load

CORNERS = ("tt", "slow", "slow_cold", "fast", "fast_hot")
# the fits are made from 1 kHz to 1 MHz, so the decades on either side extrapolate them
SPECTRUM = np.logspace(1, 7, 121)
STEPS_MV = np.round(np.geomspace(1, 200, 24), 3)
PRINTED = ("transistor_uvrms", "transistor_vout_v", "noise_error_db")


def printed(log, names=PRINTED):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{log}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ModelError(f"{log}: {', '.join(missing)} not printed")
    return found


def corner_runs(runs, corners=CORNERS):
    """Parameters and the transistors' figures of the model testbench's run at each corner."""
    found = {}
    for corner in corners:
        folder = Path(runs) / corner
        if not folder.is_dir():
            raise ModelError(f"no model run at {corner} under {runs}")
        found[corner] = (load(folder / "parameters.json"), printed(folder / "command.log"))
    return found


def spectrum(p, frequency=SPECTRUM):
    terms = nonquil.noise_terms(p, frequency)
    rows = []
    for index, f in enumerate(frequency):
        densities = [math.sqrt(terms[name][index]) * 1e9 for name in terms]
        rows.append([f, *densities, math.sqrt(sum(terms[name][index] for name in terms)) * 1e9])
    return ["frequency_hz", *[f"{name}_nv" for name in terms], "total_nv"], rows


def settling(p, steps_mv=STEPS_MV):
    """The slower direction of each output step to 0.1 % of its size."""
    rows = []
    for step in steps_mv:
        worst = nonquil.slowest([nonquil.settling(p, 1e-3 * step), nonquil.settling(p, -1e-3 * step)])
        rows.append([float(step), worst.total * 1e9, worst.slew * 1e9])
    return ["step_mv", "settle_ns", "slew_ns"], rows


def gain_error(found):
    rows = []
    for corner, (p, transistors) in found.items():
        rows.append([corner, nonquil.closed_loop_gain(p), 100 * nonquil.ratio_gain_error(p),
                     100 * nonquil.loop_gain_error(p), 100 * nonquil.gain_error(p),
                     1e3 * nonquil.offset_mean(p), 1e3 * (transistors["transistor_vout_v"] - nonquil.IDEAL_GAIN * p.vin)])
    return ["corner", "gain", "ratio_error_pct", "loop_error_pct", "gain_error_pct", "offset_mean_mv",
            "transistor_offset_mv"], rows


def write(path, header, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's records at every corner from the model testbench's runs")
    parser.add_argument("runs", help="folder with one model run a corner, as signoff sim leaves them")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        found = corner_runs(args.runs)
        args.out.mkdir(parents=True, exist_ok=True)
        for corner, (p, _) in found.items():
            write(args.out / f"spectrum_{corner}.csv", *spectrum(p))
            write(args.out / f"settling_{corner}.csv", *settling(p))
        header, rows = gain_error(found)
        write(args.out / "gain_error.csv", header, rows)
    except (ModelError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':10s} {'model uV':>9s} {'transistor':>10s} {'error dB':>8s} {'gain error %':>12s} "
          f"{'offset mV':>9s} {'trans. mV':>9s} {'150 mV ns':>9s}")
    for (corner, (p, transistors)), row in zip(found.items(), rows):
        settle = nonquil.slowest([nonquil.settling(p, nonquil.STEP), nonquil.settling(p, -nonquil.STEP)]).total
        print(f"{corner:10s} {nonquil.integrated_noise(p) * 1e6:9.3f} {transistors['transistor_uvrms']:10.3f} "
              f"{transistors['noise_error_db']:8.3f} {row[4]:12.4f} {row[5]:9.3f} {row[6]:9.3f} {settle * 1e9:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
