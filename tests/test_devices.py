import json
import math
from pathlib import Path

import numpy
import pytest

from sizing import spice, tables
from sizing.devices import DEVICES, ExtractionError, crossing, extract, load, read_table

CASES = Path(__file__).parent / "cases"
PHI_T = 0.025693


def level(x):
    """Normalized current i with sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1) = x, by bisection in ln i."""
    low, high = -200.0, 200.0
    for _ in range(200):
        middle = (low + high) / 2
        root = math.sqrt(1 + math.exp(middle))
        if root - 2 + math.log(math.exp(middle) / (root + 1)) < x:
            low = middle
        else:
            high = middle
    return math.exp(low)


def acm_sweep(n, specific, vt0, vds, phi_t=PHI_T, start=-0.3, stop=1.2, step=0.005, leakage=1e-15):
    """Gate sweep of an ACM device at V_S = 0: vgs, current and gm.

    The leakage lowers gm/ID at the bottom of the sweep, so the plateau is a maximum inside
    it, as it is in the kit's devices.
    """
    vgs = numpy.arange(round((stop - start) / step) + 1) * step + start
    forward = numpy.array([level((v - vt0) / (n * phi_t)) for v in vgs])
    reverse = numpy.array([level((v - vt0) / (n * phi_t) - vds / phi_t) for v in vgs])
    current = specific * (forward - reverse) + leakage
    gm = specific * 2 * (numpy.sqrt(1 + forward) - numpy.sqrt(1 + reverse)) / (n * phi_t)
    return vgs, current, gm


@pytest.mark.parametrize("vds", [0.6, PHI_T / 2])
def test_extract_known_device(vds):
    vgs, current, gm = acm_sweep(1.3, 2e-7, 0.35, vds)
    acm = extract(vgs, current, gm, PHI_T, 4, 0.5, vds)
    assert acm.n == pytest.approx(1.3, rel=1e-3)
    assert acm.vt0 == pytest.approx(0.35, abs=5e-4)
    assert acm.isq == pytest.approx(2e-7 * 0.5 / 4, rel=0.01)


def test_extract_saturated_and_linear_agree_on_vt0():
    saturated = extract(*acm_sweep(1.25, 1e-7, 0.3, 0.6), PHI_T, 1, 1, 0.6)
    linear = extract(*acm_sweep(1.25, 1e-7, 0.3, PHI_T / 2), PHI_T, 1, 1, PHI_T / 2)
    assert saturated.vt0 == pytest.approx(linear.vt0, abs=5e-4)
    assert saturated.isq == pytest.approx(linear.isq, rel=0.01)


def test_extract_ignores_currents_under_the_floor():
    vgs, current, gm = acm_sweep(1.3, 2e-7, 0.35, 0.6)
    assert extract(vgs, current, gm, PHI_T, 4, 0.5, 0.6, floor=1e-12).n == pytest.approx(1.3, rel=1e-3)
    with pytest.raises(ExtractionError, match="plateau"):
        extract(vgs, current, gm, PHI_T, 4, 0.5, 0.6, floor=current.max())


def test_extract_rejects_bad_sweeps():
    vgs, current, gm = acm_sweep(1.3, 2e-7, 0.35, 0.6)
    with pytest.raises(ExtractionError, match="exceeds 1/phi_t"):
        extract(vgs, current, 2 * gm, PHI_T, 4, 0.5, 0.6)
    with pytest.raises(ExtractionError, match="plateau"):
        extract(vgs, -current, -gm, PHI_T, 4, 0.5, 0.6)
    with pytest.raises(ExtractionError, match="plateau"):
        extract(vgs[150:], current[150:], gm[150:], PHI_T, 4, 0.5, 0.6)
    with pytest.raises(ExtractionError, match="i_f = 3"):
        extract(vgs[:120], current[:120], gm[:120], PHI_T, 4, 0.5, 0.6)
    with pytest.raises(ExtractionError, match="non-finite"):
        extract(vgs, numpy.where(vgs > 0.2, numpy.nan, current), gm, PHI_T, 4, 0.5, 0.6)
    with pytest.raises(ExtractionError, match="rise"):
        extract(vgs[::-1], current[::-1], gm[::-1], PHI_T, 4, 0.5, 0.6)
    with pytest.raises(ExtractionError, match="unequal"):
        extract(vgs, current[:-1], gm, PHI_T, 4, 0.5, 0.6)
    with pytest.raises(ExtractionError, match="V_DS"):
        extract(vgs, current, gm, PHI_T, 4, 0.5, 0.0)


def test_crossing():
    vgs = numpy.array([0.0, 0.1, 0.2])
    current = numpy.array([1e-9, 1e-8, 1e-7])
    assert crossing(vgs, current, math.sqrt(1e-8 * 1e-7)) == pytest.approx(0.15)
    with pytest.raises(ExtractionError, match="outside"):
        crossing(vgs, current, 1e-6)
    with pytest.raises(ExtractionError, match="outside"):
        crossing(vgs, current, 1e-10)


CORNERS = {
    "cool": {"name": "cool", "process": "tt", "vdd": 1.2, "temp": 25},
    "warm": {"name": "warm", "process": "ss", "vdd": 1.08, "temp": 25},
}
KNOWN = {"cool": 0.35, "warm": 0.45}


@pytest.fixture(scope="module")
def known_tables(tmp_path_factory):
    """Tables of ideal ACM devices, n = 1.3 and I_sq = 50 nA, with V_T0 set per corner and l."""
    out = tmp_path_factory.mktemp("tables")
    sweeps = {}
    for name, corner in CORNERS.items():
        phi_t = spice.thermal_voltage(corner["temp"])
        sweeps[name] = {}
        for device in DEVICES:
            sweeps[name][device] = {}
            for l in (0.5, 2):
                vt0 = KNOWN[name] + (0.02 if l == 0.5 else 0)
                vgs, current, gm = acm_sweep(1.3, 5e-8 * tables.WIDTH / l, vt0, corner["vdd"] / 2, phi_t, stop=corner["vdd"])
                with numpy.errstate(divide="ignore", invalid="ignore"):
                    ratio = gm / current
                flat = numpy.full(len(vgs), 1e-15)
                sweeps[name][device][l] = numpy.column_stack([vgs, current, gm, flat, ratio, flat, flat])
    tables.write(out, CORNERS, sweeps)
    return out


def test_written_tables(known_tables):
    summary = json.loads((known_tables / "acm.json").read_text())
    assert set(summary["acm"]) == set(CORNERS)
    table = read_table(known_tables / "warm" / "sg13_lv_pmos_l2.csv")
    header = (known_tables / "warm" / "sg13_lv_pmos_l2.csv").read_text().splitlines()[:2]
    assert "V_SG" in header[1]
    assert table["vgs"][0] == pytest.approx(tables.VGS_START)
    assert table["vgs"][-1] == pytest.approx(1.08)


def test_api_known_answers(known_tables):
    sizing = load(known_tables)
    acm = sizing.acm("sg13_lv_nmos", "warm", 2)
    assert acm.n == pytest.approx(1.3, rel=1e-3)
    assert acm.isq == pytest.approx(5e-8, rel=0.01)
    assert acm.vt0 == pytest.approx(0.45, abs=5e-4)
    assert sizing.acm("sg13_lv_nmos", "warm", 0.5).vt0 == pytest.approx(0.47, abs=5e-4)

    # at i_f = 3, V_G = V_T0, for a device twice the table's width
    current = 3 * 5e-8 * 8 / 2
    assert sizing.inversion_level("sg13_lv_nmos", "warm", 8, 2, current) == pytest.approx(3, rel=0.01)
    assert sizing.vgs("sg13_lv_nmos", "warm", 8, 2, current) == pytest.approx(0.45, abs=5e-4)
    assert sizing.vgs("sg13_lv_nmos", "warm", 4, 2, current) > 0.45 + 0.01


def test_vsg_table_keeps_corners_apart(known_tables, capsys):
    values = load(known_tables).vsg_table(4, 2, 3 * 5e-8 * 4 / 2)
    assert values["cool"] == pytest.approx(0.35, abs=5e-4)
    assert values["warm"] == pytest.approx(0.45, abs=5e-4)
    assert "warm" in capsys.readouterr().out


def test_api_rejects_unknown_requests(known_tables, tmp_path):
    sizing = load(known_tables)
    with pytest.raises(ExtractionError, match="l = 1 um"):
        sizing.acm("sg13_lv_nmos", "warm", 1)
    with pytest.raises(ExtractionError, match="no table"):
        sizing.acm("sg13_lv_nmos", "nokit", 2)
    with pytest.raises(ExtractionError, match="outside"):
        sizing.vgs("sg13_lv_pmos", "cool", 4, 2, 1.0)
    with pytest.raises(ExtractionError, match="positive"):
        sizing.vgs("sg13_lv_pmos", "cool", 4, 2, -1e-6)
    with pytest.raises(ExtractionError, match="acm.json"):
        load(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("table_garbled.csv", "unparsed"),
    ("table_short_row.csv", "fields"),
    ("table_nan.csv", "non-finite"),
    ("missing.csv", "missing"),
    ("wrdata_truncated.dat", "header"),
])
def test_read_table_rejects_bad_files(name, message):
    with pytest.raises(ExtractionError, match=message):
        read_table(CASES / name)


NAMES = ["@n.xn0.nsg13_lv_nmos[ids]", "@n.xn0.nsg13_lv_nmos[gm]"]


@pytest.mark.parametrize("name, message", [
    ("wrdata_truncated.dat", "3 rows, expected 4"),
    ("wrdata_garbled.dat", "expected 3 fields"),
    ("wrdata_short_header.dat", "header"),
    ("missing.dat", "no data"),
])
def test_read_columns_rejects_bad_output(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_columns(CASES / name, NAMES, 4)


def test_read_columns_reads_a_whole_file():
    data = spice.read_columns(CASES / "wrdata_truncated.dat", NAMES, 3)
    assert data.shape == (3, 3)
    assert data[2, 1] == pytest.approx(1.36491642e-13, rel=1e-8, abs=0)


def test_locked_corners():
    corners = spice.corners("signoff/corners.limits.toml")
    assert list(corners) == ["tt", "slow", "slow_cold", "fast", "fast_hot"]
    assert corners["fast_hot"]["process"] == "ff"
    assert corners["fast_hot"]["vdd"] == 1.08
    assert corners["slow_cold"]["temp"] == -40


@pytest.mark.parametrize("name, message", [
    ("corners_no_vdd.toml", "no vdd"),
    ("corners_nokit_process.toml", "unknown process nokit"),
])
def test_corners_reject_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        spice.corners(CASES / name)


def test_thermal_voltage():
    assert spice.thermal_voltage(25) == pytest.approx(0.025693, rel=1e-4)
    assert spice.thermal_voltage(125) / spice.thermal_voltage(-40) == pytest.approx(398.15 / 233.15)
