import re
from pathlib import Path

import pytest

from sizing import size
from sizing.devices import load
from sizing.stacks import Stacks

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SCALE = {"u": 1.0, "n": 1e-3}


def value(text):
    match = re.fullmatch(r"([0-9.]+)([un]?)", text)
    assert match, f"unparsed size {text}"
    return float(match.group(1)) * SCALE.get(match.group(2), 1e6)


def instances(block):
    """Kit MOS instances of one block file, by name."""
    found = {}
    for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("x") or not fields[5].startswith("sg13_lv_"):
            continue
        parameters = dict(field.split("=", 1) for field in fields[6:])
        found[fields[0]] = {
            "device": fields[5],
            "w": value(parameters["w"]),
            "l": value(parameters["l"]),
            "ng": int(parameters.get("ng", "1")),
        }
    return found


def members(found, name, units):
    if units == 1 and name in found:
        return [name]
    return sorted(key for key in found if re.fullmatch(re.escape(name) + r"[0-9]+", key))


@pytest.fixture(scope="module")
def design():
    return size.design(load(TABLES), Stacks(TABLES))


def test_every_sized_device_is_in_the_netlists(design):
    for device in design:
        found = instances(device.block)
        for name in device.names:
            names = members(found, name, device.units)
            assert len(names) == device.units, f"{device.block} {name}: {len(names)} instances, sizer says {device.units}"
            for instance in names:
                drawn = found[instance]
                assert drawn["device"] == device.device, instance
                assert drawn["w"] == pytest.approx(device.w), instance
                assert drawn["l"] == pytest.approx(device.l), instance
                assert drawn["ng"] == device.ng, instance


def test_every_netlist_device_is_sized(design):
    blocks = {device.block for device in design}
    for block in blocks:
        claimed = set()
        found = instances(block)
        for device in design:
            if device.block == block:
                for name in device.names:
                    claimed.update(members(found, name, device.units))
        assert set(found) == claimed, f"{block}: not sized {sorted(set(found) - claimed)}"


def test_stacks_keep_the_margin(design):
    tables = load(TABLES)
    for stack in size.STACKS:
        solved = size.solve_stack(tables, stack)
        assert solved.vd1_phit >= solved.vdssat1_phit + size.MARGIN_PHIT - 1e-9
        assert solved.N >= 1
