import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import diffusion  # noqa: E402

GOOD = """* pair, extracted, with the rails' diffusion lumped on one dummy each
.subckt pair vdd vss a bias
X0 a bias tail vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95P ps=5.38u w=5u l=2u
X1 vdd vdd vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=0.56794n
+ ps=2.91362m w=8u l=2.5u
X2 vdd vdd vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=0 ps=0 w=8u l=2.5u
X3 vss vss vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=2u
C0 a bias 1.2e-15
.ends pair
"""


def run(tmp_path, text, extra=""):
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(".ends", extra + ".ends"))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "diffusion.py"), str(path)],
                            capture_output=True, text=True)
    assert "Traceback" not in result.stderr, result.stderr
    return result.returncode, result.stdout


def test_zero_areas_on_rail_tied_dummies_pass(tmp_path):
    code, out = run(tmp_path, GOOD)
    assert code == 0, out
    assert out.endswith("4 MOS devices, 2 with a zero as or ad, pass\n")


@pytest.mark.parametrize("device", [
    "X4 tail vss vss vss sg13_lv_nmos ad=1.7p as=0 w=5u l=2u\n",
    "X4 vss bias vss vss sg13_lv_nmos ad=1.7p as=0 w=5u l=2u\n",
    "X4 vdd vdd vdd vss sg13_lv_pmos ad=1.7p as=0 w=5u l=2u\n",
    "X4 a bias tail vss sg13_lv_nmos ad=0 as=0.95p w=5u l=2u\n",
])
def test_a_zero_area_off_a_rail_tied_dummy_fails(tmp_path, device):
    code, out = run(tmp_path, GOOD, device)
    assert code == 1
    assert out.startswith("X4 (") and "5 MOS devices, 3 with a zero as or ad, fail" in out


@pytest.mark.parametrize("text, extra, message", [
    (GOOD, "X4 a bias tail vss sg13_lv_nmos ad=1.7p w=5u l=2u\n", "line 9: no as on X4"),
    (GOOD, "X4 a bias tail vss sg13_l\n", "line 9: no MOS device of the kit"),
    (GOOD, "M4 a bias tail vss nmos\n", "line 9: a card that is no transistor"),
    ("* nothing extracted\n", "", "no MOS device"),
    (".subckt pair vdd vss\n.ends pair\n", "", "no MOS device"),
])
def test_a_netlist_that_cannot_be_checked_fails(tmp_path, text, extra, message):
    code, out = run(tmp_path, text, extra)
    assert code == 1 and out.startswith("cannot check junction areas") and message in out


def test_a_missing_netlist_fails():
    assert diffusion.main([str(ROOT / "build" / "none.spice")]) == 1


def test_areas_are_read_in_m2(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(GOOD)
    found = {device.name: device for device in diffusion.devices(path)}
    assert math.isclose(found["X0"].area_source, 0.95e-12)
    assert math.isclose(found["X0"].area_drain, 1.7e-12)
    assert math.isclose(found["X1"].area_source, 567.94e-12)
    assert found["X2"].area_source == 0
