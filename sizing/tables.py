import argparse
import json
import sys
import time
from pathlib import Path

import numpy

from sizing import spice
from sizing.devices import COLUMNS, DEVICES, extract, table_path

LENGTHS = (0.13, 0.2, 0.25, 0.5, 1, 1.25, 1.5, 2, 2.5, 3, 4, 8)
WIDTH = 4.0

# below 0 V because the NMOS weak-inversion plateau lies at negative V_GS at 125 C
VGS_START = -0.3
VGS_STEP = 0.005
QUANTITIES = ("ids", "gm", "gds", "cgg", "vth")


def instance(device, index):
    return f"x{device[-4]}{index}"


def vectors(device, lengths):
    return [f"@n.{instance(device, index)}.n{device}[{quantity}]"
            for index in range(len(lengths)) for quantity in QUANTITIES]


def deck(corner, lengths=LENGTHS, width=WIDTH):
    vdd = corner["vdd"]
    lines = spice.gate_sweep(corner, f"gm/id tables at corner {corner['name']}", vdd / 2, vdd / 2)

    # the pmos gate follows vdd - v(g), so one sweep drives V_GS and V_SG alike
    for index, l in enumerate(lengths):
        lines.append(f"{instance(DEVICES[0], index)} dn g 0 0 {DEVICES[0]} w={width}u l={l}u ng=1")
        lines.append(f"{instance(DEVICES[1], index)} dp gp vdd vdd {DEVICES[1]} w={width}u l={l}u ng=1")

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += ["save " + " ".join(vectors(device, lengths)) for device in DEVICES]
    lines.append(f"dc vg {VGS_START} {vdd} {VGS_STEP}")
    lines += [f"wrdata {device}.dat " + " ".join(vectors(device, lengths)) for device in DEVICES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, folder, lengths=LENGTHS, width=WIDTH):
    """Sweep every device of one corner and return {device: {l: columns}}."""
    folder = Path(folder) / corner["name"]
    for device in DEVICES:
        (folder / f"{device}.dat").unlink(missing_ok=True)
    spice.run(deck(corner, lengths, width), folder, "tables")

    rows = spice.sweep_points(VGS_START, corner["vdd"], VGS_STEP)
    sweeps = {}
    for device in DEVICES:
        data = spice.read_columns(folder / f"{device}.dat", vectors(device, lengths), rows)
        sweeps[device] = {}
        for index, l in enumerate(lengths):
            start = 1 + index * len(QUANTITIES)
            ids, gm, gds, cgg, vth = data[:, start:start + len(QUANTITIES)].T
            if numpy.any(ids <= 0) or gm[-1] <= 0:
                raise spice.SimulationError(f"{device} l={l} at {corner['name']}: current not positive along the sweep")
            sweeps[device][l] = numpy.column_stack([data[:, 0], ids, gm, gds, gm / ids, cgg, vth])
    return sweeps


def write_table(path, columns, device, corner, l, width):
    vds = corner["vdd"] / 2
    if device.endswith("pmos"):
        signs = "vgs is V_SG and id flows from source to drain at V_SD = {:g} V, all positive".format(vds)
    else:
        signs = "id flows from drain to source at V_DS = {:g} V".format(vds)
    comments = [
        f"# {device} w={width:g}u l={l:g}u ng=1 at corner {corner['name']} "
        f"({corner['process']}, vdd {corner['vdd']:g} V, {corner['temp']:g} C), V_SB = 0",
        f"# {signs}",
        "# id is the channel current of the model (ids), without junction and gate leakage",
        "# units V, A, S, S, 1/V, F, V",
    ]
    body = [",".join(COLUMNS)] + [",".join(f"{value:.9g}" for value in row) for row in columns]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(comments + body) + "\n")


def write(out, corners, sweeps):
    """Write the tables and acm.json from {corner: {device: {l: columns}}} and return the summary."""
    out = Path(out)
    summary = {"width": WIDTH, "vgs_start": VGS_START, "vgs_step": VGS_STEP, "corners": {}, "acm": {}}
    for name, by_device in sweeps.items():
        corner = corners[name]
        phi_t = spice.thermal_voltage(corner["temp"])
        summary["corners"][name] = {key: corner[key] for key in ("process", "vdd", "temp")} | {"phi_t": phi_t}
        summary["acm"][name] = {}
        for device, by_length in by_device.items():
            summary["acm"][name][device] = {}
            for l, columns in by_length.items():
                write_table(table_path(out, name, device, l), columns, device, corner, l, WIDTH)
                vgs, current, gm = columns[:, 0], columns[:, 1], columns[:, 2]
                parameters = extract(vgs, current, gm, phi_t, WIDTH, l, corner["vdd"] / 2)
                summary["acm"][name][device][f"{l:g}"] = vars(parameters)
    (out / "acm.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def build(out, corners_path="signoff/corners.limits.toml", run_folder=None):
    run_folder = Path(run_folder) if run_folder else Path(out) / "spice"
    corners = spice.corners(corners_path)

    # a failed run must not leave the previous summary behind
    (Path(out) / "acm.json").unlink(missing_ok=True)
    sweeps = {name: simulate(corner, run_folder) for name, corner in corners.items()}
    return write(out, corners, sweeps)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.tables")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", default="signoff/corners.limits.toml")
    parser.add_argument("--run", help="folder for decks and logs (default OUT/spice)")
    args = parser.parse_args(argv)

    began = time.monotonic()
    summary = build(args.out, args.corners, args.run)
    print(f"{'corner':10s} {'device':14s} {'l/um':>5s} {'n':>6s} {'I_sq/nA':>8s} {'V_T0/V':>7s}")
    for corner, devices in summary["acm"].items():
        for device, lengths in devices.items():
            for l, acm in lengths.items():
                print(f"{corner:10s} {device:14s} {l:>5s} {acm['n']:6.3f} {acm['isq'] * 1e9:8.2f} {acm['vt0']:7.4f}")
    print(f"tables written to {args.out} in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
