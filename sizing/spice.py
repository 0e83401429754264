import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MODEL_SETS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}


class SimulationError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def corners(path="signoff/corners.limits.toml"):
    with open(path, "rb") as file:
        table = tomllib.load(file)
    found = table.get("corner")
    if not found:
        raise ValueError(f"{path} lists no [[corner]]")
    for corner in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ValueError(f"{path}: corner {corner.get('name', '?')} has no {key}")
        if corner["process"] not in MODEL_SETS:
            raise ValueError(f"{path}: corner {corner['name']} has unknown process {corner['process']}")
    return {corner["name"]: corner for corner in found}


def kit(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = ngspice / "models" / "cornerMOSlv.lib"
    osdi = [ngspice / "osdi" / name for name in OSDI_MODELS]
    for path in [library, *osdi]:
        if not path.is_file():
            raise SimulationError(f"kit file missing: {path}")
    return library, osdi


def header(corner, title):
    library, _ = kit()
    return "\n".join([
        title,
        f".lib {library} {MODEL_SETS[corner['process']]}",
        f".temp {corner['temp']}",
    ])


def gate_sweep(corner, title, nmos_drain, pmos_drain):
    """Deck lines that sweep v(g) for NMOS gates and vdd - v(g) for PMOS gates, with fixed drains."""
    return [
        header(corner, title),
        f"vdd vdd 0 {corner['vdd']}",
        "vg g 0 0",
        "eg gp 0 vdd g 1",
        f"vdn dn 0 {nmos_drain}",
        f"vdp dp 0 {pmos_drain}",
    ]


def run(deck, folder, name):
    """Run one deck in batch mode and return its log."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    _, osdi = kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # written into the run folder because HOME can be empty
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    (folder / f"{name}.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {folder / name}.cir (exit {result.returncode}):\n{log[-2000:]}")
    return log


def read_columns(path, names, rows):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data written: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != list(names):
        raise SimulationError(f"{path}: unexpected header")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise SimulationError(f"{path}:{number}: expected {len(names) + 1} fields")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: unparsed line") from None
    data = numpy.array(values)
    if len(values) != rows:
        raise SimulationError(f"{path}: {len(values)} rows, expected {rows}")
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    return data


def sweep_points(start, stop, step):
    return round((stop - start) / step) + 1
