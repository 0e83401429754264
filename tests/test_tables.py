import json
import re

import pytest

from sizing import spice, tables, units
from sizing.devices import DEVICES, I_F_THRESHOLD, load, read_table, table_path

CORNERS = spice.corners("signoff/corners.limits.toml")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    tables.build(out)
    return out


@pytest.mark.tables
def test_every_table_is_whole(built):
    summary = json.loads((built / "acm.json").read_text())
    for name, corner in CORNERS.items():
        log = (built / "spice" / name / "tables.log").read_text()
        assert re.search(rf"TEMP = {corner['temp']:.6f}", log)
        rows = spice.sweep_points(tables.VGS_START, corner["vdd"], tables.VGS_STEP)
        for device in DEVICES:
            for l in tables.LENGTHS:
                table = read_table(table_path(built, name, device, l))
                assert len(table["vgs"]) == rows
                assert table["vgs"][-1] == pytest.approx(corner["vdd"])
                assert table["id"][-1] > 1e-6
                assert summary["acm"][name][device][f"{l:g}"]["phi_t"] == pytest.approx(spice.thermal_voltage(corner["temp"]))


@pytest.mark.tables
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("device", DEVICES)
def test_acm_parameters_are_physical(built, corner, device):
    sizing = load(built)
    for l in tables.LENGTHS:
        acm = sizing.acm(device, corner, l)
        assert 1.1 < acm.n < 1.7
        assert 20e-9 < acm.isq < 500e-9

        # close to the model's own threshold, and the table gives V_T0 back at i_f = 3
        vth = read_table(table_path(built, corner, device, l))["vth"][0]
        assert abs(acm.vt0 - vth) < 0.07
        current = I_F_THRESHOLD * acm.isq * tables.WIDTH / l
        assert sizing.vgs(device, corner, tables.WIDTH, l, current) == pytest.approx(acm.vt0, abs=1e-3)
        assert sizing.inversion_level(device, corner, 2 * tables.WIDTH, l, 2 * current) == pytest.approx(I_F_THRESHOLD)


@pytest.mark.tables
def test_corners_order_the_threshold(built):
    sizing = load(built)
    for device in DEVICES:
        cold = sizing.acm(device, "slow_cold", 2).vt0
        hot = sizing.acm(device, "fast_hot", 2).vt0
        assert cold - hot > 0.1


@pytest.mark.tables
@pytest.mark.parametrize("corner", list(CORNERS))
def test_series_and_parallel_units_share_vt0(corner, tmp_path):
    # near V_DS = 0 neither the drain-induced threshold shift of the NMOS nor the well leakage
    # into the inner nodes of a PMOS stack at 125 C takes part
    phi_t = spice.thermal_voltage(CORNERS[corner]["temp"])
    found = units.associations(CORNERS[corner], tmp_path, phi_t / 2)
    assert len(found) == 4
    for (device, l), result in found.items():
        assert result["series_vt0"] == pytest.approx(result["parallel"].vt0, abs=1e-3), (device, l)
        assert result["series"].isq == pytest.approx(result["parallel"].isq, rel=0.25), (device, l)
        if device == "sg13_lv_nmos":
            assert result["series"].vt0 == pytest.approx(result["parallel"].vt0, abs=2e-3), (device, l)


@pytest.mark.tables
@pytest.mark.parametrize("corner", list(CORNERS))
def test_kit_computes_junctions(corner, tmp_path):
    found = units.junctions(CORNERS[corner], tmp_path)
    for device in DEVICES:
        values = found[device]

        # w = 4 um and ng = 1: area w * z1 and perimeter 2 (w + z1) with z1 = 0.34 um
        assert values["as"] == pytest.approx(4e-6 * 0.34e-6, rel=1e-6)
        assert values["ad"] == pytest.approx(4e-6 * 0.34e-6, rel=1e-6)
        assert values["ps"] == pytest.approx(2 * (4e-6 + 0.34e-6), rel=1e-6)
        assert values["pd"] == pytest.approx(2 * (4e-6 + 0.34e-6), rel=1e-6)
        assert values["cjs"] > 1e-16
        assert values["cjd"] > 1e-16


@pytest.mark.tables
def test_failed_run_raises(tmp_path):
    deck = "\n".join([
        spice.header(CORNERS["tt"], "unknown device"),
        "vg g 0 0.5",
        "x1 g g 0 0 nokit_nmos w=4u l=1u",
        ".control", "dc vg 0 1 0.1", "wrdata out.dat v(g)", ".endc", ".end", "",
    ])
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.run(deck, tmp_path, "broken")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        spice.run("title\n.end\n", tmp_path, "empty")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="kit file missing"):
        spice.kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.kit()
