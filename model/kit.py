import os
import re
from pathlib import Path

from model.parameters import ModelError

ROOT = Path(__file__).resolve().parents[1]
FEEDBACK = ROOT / "circuits" / "feedback.spice"
MOS_MISMATCH = "sg13g2_moslv_mismatch.lib"
RESISTOR_MISMATCH = "resistors_mod_mismatch.lib"
MICRONS = {"u": 1.0, "n": 1e-3, "m": 1e3}


def models_folder(models=None):
    if models is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelError("PDK_ROOT is not set, so the kit's mismatch coefficients cannot be read")
        models = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    models = Path(models)
    if not models.is_dir():
        raise ModelError(f"{models} is not a folder of the kit's ngspice models")
    return models


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None


def number(path, name, text):
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{path}: {name} = {text} is not a number") from None


def mos_mismatch(device, models=None):
    """A_VT in V um and A_beta in um of a kit MOS (delvto_mm and factuo_mm)."""
    path = models_folder(models) / MOS_MISMATCH
    text = read(path)
    prefix = device.replace("sg13_", "sg13g2_", 1)
    found = []
    for suffix in ("delvto_mm", "factuo_mm"):
        name = f"{prefix}_{suffix}"
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise ModelError(f"{path}: {name} is not given")
        found.append(number(path, name, match.group(1)))
    return tuple(found)


def rppd_mismatch(models=None):
    """smm_rsh in % um, smm_w and smm_l in um^1.5 of the rppd model's r3_cmc card."""
    path = models_folder(models) / RESISTOR_MISMATCH
    text = read(path)
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", text, re.M | re.S | re.I)
    if not body:
        raise ModelError(f"{path}: no rppd subcircuit")
    found = []
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"^\+\s*{name}\s*=\s*([^\s;]+)", body.group(1), re.M | re.I)
        if not match:
            raise ModelError(f"{path}: rppd has no {name}")
        found.append(number(path, name, match.group(1)))
    return tuple(found)


def microns(path, text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([unm]?)", text, re.I)
    if not match:
        raise ModelError(f"{path}: unparsed size {text}")
    return float(match.group(1)) * MICRONS.get(match.group(2).lower(), 1e6)


def divider_units(path=FEEDBACK):
    """Unit width and length in um, and the units of Rf and of Rg, from the feedback schematic."""
    path = Path(path)
    geometry = set()
    counts = {"xrf": 0, "xrg": 0}
    for line in read(path).splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[4] != "rppd":
            continue
        role = fields[0][:3].lower()
        if role not in counts:
            raise ModelError(f"{path}: {fields[0]} is neither in Rf (xrf) nor in Rg (xrg)")
        values = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
        if values.get("b", "0") != "0" or "w" not in values or "l" not in values:
            raise ModelError(f"{path}: {fields[0]} is not a plain unit with w and l")
        geometry.add((microns(path, values["w"]), microns(path, values["l"])))
        counts[role] += 1
    if len(geometry) != 1 or not all(counts.values()):
        raise ModelError(f"{path}: expected Rf and Rg built of equal rppd units, found {sorted(geometry)} "
                         f"and {counts}")
    w, l = geometry.pop()
    return w, l, counts["xrf"], counts["xrg"]
