import json
import os
import subprocess
import tempfile
from pathlib import Path

import pytest

from sizing import acm, size
from sizing.design import NMOS_CASCODE, PMOS_CASCODE
from sizing.devices import ExtractionError, load
from sizing.stacks import DRAIN_LEVELS, SERIES, SOURCE_LEVELS, Stacks, piecewise, source_key

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
PHI_T = 0.025


def synthetic(folder, n=1.0, vt0=0.3):
    """stacks.json of one 1u/1u unit whose every sweep gives the same ACM parameters."""
    parameters = {"n": n, "isq": 1e-6, "vt0": vt0, "phi_t": PHI_T}
    corner = {"unit": {"series": {str(count): parameters for count in SERIES},
                       "source": {source_key(level, drain): parameters
                                  for level in SOURCE_LEVELS for drain in DRAIN_LEVELS}}}
    units = {"unit": {"device": "sg13_lv_nmos", "w": 1.0, "l": 1.0, "ng": 1}}
    (folder / "stacks.json").write_text(json.dumps({"units": units, "corners": {"tt": corner}}))
    return Stacks(folder)


def test_piecewise_interpolates_and_extends():
    assert piecewise(0.15, (0.1, 0.2), (1.0, 3.0)) == pytest.approx(2.0)
    assert piecewise(0.3, (0.1, 0.2), (1.0, 3.0)) == pytest.approx(5.0)
    assert piecewise(0.0, (0.1, 0.2), (1.0, 3.0)) == pytest.approx(-1.0)


def test_drain_voltage_known_answer(tmp_path):
    # i_f = 8 in the diode and 3 in the cascode: f(8) = 1 + ln 2 and f(3) = 0; two units in series
    # halve W/L, so i_f = 16 and f(16) = sqrt(17) - 2 + ln(sqrt(17) - 1)
    stacks = synthetic(tmp_path)
    vd1 = stacks.drain_voltage("tt", "unit", 1, 8e-6, 3e-6)
    assert vd1 == pytest.approx(PHI_T * (1 + 0.6931472), rel=1e-6)
    assert stacks.drain_voltage("tt", "unit", 2, 8e-6, 3e-6) == pytest.approx(PHI_T * 3.261932, rel=1e-6)


def test_drain_voltage_counts_the_foot_through_n(tmp_path):
    stacks = synthetic(tmp_path, n=1.2)
    plain = stacks.drain_voltage("tt", "unit", 1, 8e-6, 3e-6)
    raised = stacks.drain_voltage("tt", "unit", 1, 8e-6, 3e-6, foot=0.05)
    assert raised - plain == pytest.approx(0.2 * 0.05, rel=1e-6)


def test_drain_voltage_rejects_bad_currents(tmp_path):
    stacks = synthetic(tmp_path)
    with pytest.raises(ExtractionError):
        stacks.drain_voltage("tt", "unit", 1, -8e-6, 3e-6)
    with pytest.raises(ExtractionError):
        stacks.drain_voltage("tt", "unit", 1, 8e-6, 0.0)
    with pytest.raises(ExtractionError):
        stacks.drain_voltage("fast", "unit", 1, 8e-6, 3e-6)


def test_missing_stacks_fail(tmp_path):
    with pytest.raises(ExtractionError):
        Stacks(tmp_path)


def test_simulated_reads_a_headroom_record():
    found = size.simulated(CASES / "headroom", "tt")
    assert found["nmos"]["vd1"] == pytest.approx(0.24513599)
    assert found["nmos"]["unit"] == pytest.approx(16.874929e-6 / NMOS_CASCODE.units)
    assert found["pmos"]["unit"] == pytest.approx(8.4373809e-6 / PMOS_CASCODE.units)
    assert found["pmos"]["diode"] == pytest.approx(9.0452553e-6)
    assert found["pmos"]["foot"] == pytest.approx(4.4937619e-3)
    assert found["nmos"]["drain"] == pytest.approx(0.39006212)
    assert found["bias"]["vd1"] == pytest.approx(0.24746936)
    assert found["bias"]["unit"] == pytest.approx(10.147307e-6 / 10)
    assert found["bias"]["diode"] == pytest.approx(5.19785e-6)
    assert found["bias"]["drain"] == pytest.approx(0.54434836)


@pytest.mark.parametrize("case", ["headroom_garbled", "headroom_short", "no_such_folder"])
def test_simulated_fails_on_a_bad_record(case):
    with pytest.raises(acm.InputError):
        size.simulated(CASES / case, "tt")


def test_predicted_drain_voltage_within_3_percent_at_tt():
    tables = load(TABLES)
    stacks = Stacks(TABLES)
    with tempfile.TemporaryDirectory() as folder:
        command = ["signoff", "sim", "signoff/nonquil.toml", "headroom", "--corner", "tt", "--schematic",
                   "--out", str(Path(folder, "tt"))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
        assert result.returncode == 0, result.stdout + result.stderr
        runs = size.simulated(folder, "tt")
    for stack in size.STACKS:
        count, _ = size.built_stack(tables, stacks, stack)
        run = runs[stack.name]
        predicted = stacks.drain_voltage("tt", stack.name, count, run["diode"], run["unit"], run["foot"], run["drain"])
        assert predicted == pytest.approx(run["vd1"], rel=0.03), stack.name
