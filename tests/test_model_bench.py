import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as bench
from measure import MeasureError
from model.parameters import MATCHED_GROUPS

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(1, 8, 141)


def write_table(path, columns):
    """A wrdata file as ngspice writes it with wr_vecnames and wr_singlescale."""
    names, data = ["frequency"], [FREQUENCY]
    for name, values in columns.items():
        values = np.asarray(values, complex)
        names += [name, name]
        data += [values.real, values.imag]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")


def write_noise(path, density):
    noise = np.logspace(3, 6, 61)
    lines = ["frequency inoise_spectrum"] + [f"{f:.12e} {math.sqrt(s):.12e}" for f, s in zip(noise, density(noise))]
    path.write_text("\n".join(lines) + "\n")


# noise fit

def test_fit_returns_white_and_flicker():
    frequency = np.logspace(3, 6, 61)
    white, flicker, exponent, error = bench.flicker_fit(frequency, 1e-16 + 2e-12 / frequency)
    assert white == pytest.approx(1e-16, rel=1e-3)
    assert flicker == pytest.approx(2e-12, rel=1e-3)
    assert exponent == pytest.approx(1.0, abs=1e-6)
    assert error < 1e-6


def test_fit_finds_the_exponent():
    frequency = np.logspace(3, 6, 61)
    _, flicker, exponent, _ = bench.flicker_fit(frequency, 4e-17 + 1e-13 / frequency ** 0.8)
    assert exponent == pytest.approx(0.8, abs=0.006)
    assert flicker == pytest.approx(1e-13, rel=0.05)


def test_fit_of_white_noise_alone():
    frequency = np.logspace(3, 6, 61)
    white, flicker, _, _ = bench.flicker_fit(frequency, np.full_like(frequency, 3e-16))
    assert white == pytest.approx(3e-16, rel=1e-6)
    assert flicker < 1e-6 * 3e-16 * frequency[0]


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(6, 3, 61), np.full(61, 1e-16)),
    (np.logspace(3, 6, 61), np.concatenate([np.full(60, 1e-16), [-1e-16]])),
    (np.logspace(3, 6, 61), np.concatenate([np.full(60, 1e-16), [np.nan]])),
    (np.logspace(3, 6, 61), np.full(60, 1e-16)),
    (np.logspace(3, 6, 3), np.full(3, 1e-16)),
])
def test_fit_refuses_a_bad_sweep(frequency, density):
    with pytest.raises(MeasureError):
        bench.flicker_fit(frequency, density)


# port parameters

def test_series_rc_from_its_admittance():
    omega = 2 * math.pi * 1e6
    admittance = 1 / (2100 + 1 / (1j * omega * 10e-12))
    resistance, capacitance = bench.series_rc(admittance, omega)
    assert resistance == pytest.approx(2100, rel=1e-9)
    assert capacitance == pytest.approx(10e-12, rel=1e-9)


@pytest.mark.parametrize("admittance", [1 / (2100 + 1j * 1e4), 1 / (-2100 - 1j * 1e4)])
def test_series_rc_refuses_an_inductor_or_a_negative_resistor(admittance):
    with pytest.raises(MeasureError):
        bench.series_rc(admittance, 2 * math.pi * 1e6)


def test_lag_of_a_single_pole():
    assert bench.lag_frequency(FREQUENCY, -0.7e-3 / (1 + 1j * FREQUENCY / 3e6)) == pytest.approx(3e6, rel=0.01)
    assert bench.lag_frequency(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 3e6) ** 2) == pytest.approx(3e6 * 0.4142, rel=0.01)


@pytest.mark.parametrize("value", [np.ones(141) + 0j, 1 + 1j * FREQUENCY / 3e6, 1 / (1 + 1j * FREQUENCY / 1e9)])
def test_no_lag_or_a_lead_has_no_pole(value):
    with pytest.raises(MeasureError):
        bench.lag_frequency(FREQUENCY, value)


def test_value_between_sweep_points_and_outside():
    frequency = np.array([1e3, 1e4, 1e5])
    value = np.array([1 + 1j, 2 + 2j, 3 + 3j])
    assert bench.at(frequency, value, 10 ** 3.5) == pytest.approx(1.5 + 1.5j)
    with pytest.raises(MeasureError):
        bench.at(frequency, value, 2e5)


def write_first_stage(folder):
    """The first stage's sweeps with gm1 = 0.7 mS, R1 = 5 MOhm and C1 = 0.25 pF, out1 held through 1 kOhm."""
    gm1, r1, c1 = 0.7e-3, 5e6, 0.25e-12
    omega = 2 * math.pi * FREQUENCY
    y1 = 1 / r1 + 1j * omega * c1
    rmeas = 1e3

    # inp driven by 1 V: the stage's current -gm1, with a pole at 12 MHz, leaves out1 through rmeas into vhold
    gm = -gm1 / (1 + 1j * FREQUENCY / 12e6)
    out1 = gm * rmeas / (1 + y1 * rmeas)
    write_table(folder / "stage_gm.dat", {"v(out1)": out1, "i(vhold)": out1 / rmeas})
    write_table(folder / "stage_input.dat", {"i(vinn)": -1j * omega * 2.5e-12})
    # vhold driven by 1 V through rmeas
    out1 = 1 / (1 + y1 * rmeas)
    write_table(folder / "stage_y.dat", {"v(out1)": out1, "i(vhold)": -y1 * out1})
    write_noise(folder / "stage_noise.dat", lambda f: 1.5e-16 + 2e-12 / f)


STAGE_LOG = "balanced_v = 0.6001\nbalance_a = 1e-11\nrising_a = -1.8e-05\nfalling_a = 1.9e-05\n"


def test_first_stage_ports(tmp_path):
    write_first_stage(tmp_path)
    stage, fit = bench.first_stage(tmp_path, STAGE_LOG)
    assert stage["transconductance_s"] == pytest.approx(0.7e-3, rel=1e-4)
    assert stage["output_resistance_ohm"] == pytest.approx(5e6, rel=1e-3)
    assert stage["output_capacitance_f"] == pytest.approx(0.25e-12, rel=1e-3)
    assert stage["noise_white_v2_hz"] == pytest.approx(1.5e-16, rel=1e-3)
    assert stage["noise_flicker_v2"] == pytest.approx(2e-12, rel=1e-3)
    assert stage["output_current_max_a"] == pytest.approx(1.8e-5)
    # inn balances 0.1 mV above the 0.6 V at inp, as if 0.1 mV stood in series with inp
    assert stage["input_offset_v"] == pytest.approx(1e-4, rel=1e-6)
    assert stage["second_pole_hz"] == pytest.approx(12e6, rel=0.01)
    assert stage["input_capacitance_f"] == pytest.approx(2.5e-12, rel=1e-3)
    assert fit < 1e-3


def test_first_stage_offset_takes_the_sign_of_the_balanced_inn(tmp_path):
    write_first_stage(tmp_path)
    stage, _ = bench.first_stage(tmp_path, STAGE_LOG.replace("0.6001", "0.5998"))
    assert stage["input_offset_v"] == pytest.approx(-2e-4, rel=1e-6)


@pytest.mark.parametrize("rising, falling", [(-1.8e-5, 1.9e-5), (-1.9e-5, 1.8e-5)])
def test_first_stage_slews_at_the_smaller_current_in_either_direction(tmp_path, rising, falling):
    write_first_stage(tmp_path)
    log = f"balanced_v = 0.6001\nbalance_a = 1e-11\nrising_a = {rising}\nfalling_a = {falling}\n"
    stage, _ = bench.first_stage(tmp_path, log)
    assert stage["output_current_max_a"] == pytest.approx(1.8e-5, rel=1e-12)


@pytest.mark.parametrize("balance", [1e-9, -1e-9])
def test_first_stage_that_is_not_balanced_fails(tmp_path, balance):
    # 1 nA over 0.7 mS is 1.4 uV, beyond the 1 uV that the interpolated inn may miss by
    write_first_stage(tmp_path)
    with pytest.raises(MeasureError, match="balanced"):
        bench.first_stage(tmp_path, STAGE_LOG.replace("balance_a = 1e-11", f"balance_a = {balance}"))


@pytest.mark.parametrize("name", ["balanced_v", "balance_a", "rising_a", "falling_a"])
def test_first_stage_without_a_printed_value_fails(tmp_path, name):
    write_first_stage(tmp_path)
    log = "".join(line + "\n" for line in STAGE_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(MeasureError, match=name):
        bench.first_stage(tmp_path, log)


def test_first_stage_that_does_not_invert(tmp_path):
    omega = 2 * math.pi * FREQUENCY
    y1 = 2e-7 + 1j * omega * 0.25e-12
    write_table(tmp_path / "stage_gm.dat", {"v(out1)": 0.7 * np.ones_like(omega), "i(vhold)": 0.7e-3 * np.ones_like(omega)})
    write_table(tmp_path / "stage_y.dat", {"v(out1)": np.ones_like(y1), "i(vhold)": -y1})
    write_table(tmp_path / "stage_input.dat", {"i(vinn)": -1j * omega * 2.5e-12})
    write_noise(tmp_path / "stage_noise.dat", lambda f: 1.5e-16 + 2e-12 / f)
    with pytest.raises(MeasureError, match="invert"):
        bench.first_stage(tmp_path, "balance_a = 0\nbalanced_v = 0.6\nrising_a = 1e-5\nfalling_a = -1e-5\n")


def test_sweeps_at_other_frequencies_fail(tmp_path):
    write_table(tmp_path / "a.dat", {"v(x)": np.ones(141)})
    write_table(tmp_path / "b.dat", {"v(x)": np.ones(141)})
    text = (tmp_path / "b.dat").read_text().split("\n")
    text[5] = text[5].replace(text[5].split()[0], f"{float(text[5].split()[0]) * 1.01:.12e}", 1)
    (tmp_path / "b.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="other frequencies"):
        bench.sweeps(tmp_path, ("a.dat", "b.dat"))


def test_first_stage_with_a_missing_file(tmp_path):
    write_noise(tmp_path / "stage_noise.dat", lambda f: 1e-16 + 0 * f)
    with pytest.raises(MeasureError):
        bench.first_stage(tmp_path, "balance_a = 0\nbalanced_v = 0.6\nrising_a = 1e-5\nfalling_a = -1e-5\n")


def test_output_stage_ports(tmp_path):
    gm6, r2, c2, cin2, cc, rz, load = 3.5e-3, 3.4e3, 0.6e-12, 0.11e-12, 10e-12, 2.1e3, 10e-12
    feedback = {"ratio": 2 / 3, "resistance_ohm": 2e3, "input_resistance_ohm": 9e3}
    omega = 2 * math.pi * FREQUENCY
    branch = 1j * omega * cc / (1 + 1j * omega * rz * cc)

    # out1 driven by 1 V, vout at AC ground: vdrive feeds Cgs and the branch, vout takes -gm6
    write_table(tmp_path / "output_y21.dat", {
        "v(out1)": np.ones_like(omega), "i(vdrive)": -(1j * omega * cin2 + branch),
        "i(vsense)": -gm6 + branch})
    # vout driven by 1 V: the branch returns through vdrive, vsense feeds everything at vout
    total = 1 / r2 + 1 / feedback["input_resistance_ohm"] + 1j * omega * (c2 + load) + branch
    write_table(tmp_path / "output_y22.dat", {
        "v(vout)": np.ones_like(omega), "i(vdrive)": branch, "i(vsense)": -total})
    write_noise(tmp_path / "output_noise.dat", lambda f: 4e-18 + 1e-12 / f)

    output, _ = bench.output_stage(tmp_path, "sink_a = 2.8e-4\n", feedback, 0.7e-3)
    assert output["transconductance_s"] == pytest.approx(gm6, rel=1e-6)
    assert output["output_resistance_ohm"] == pytest.approx(r2, rel=1e-6)
    assert output["output_capacitance_f"] == pytest.approx(c2, rel=1e-3)
    assert output["input_capacitance_f"] == pytest.approx(cin2, rel=1e-3)
    assert output["compensation_capacitance_f"] == pytest.approx(cc, rel=1e-6)
    assert output["zero_resistance_ohm"] == pytest.approx(rz, rel=1e-6)
    assert output["sink_current_a"] == pytest.approx(2.8e-4)


def test_divider_ports():
    feedback = bench.divider("ratio = 0.6667\ninput_ohm = 9000\nfb_ohm = 2000\n")
    assert feedback == {"ratio": 0.6667, "resistance_ohm": 2000, "input_resistance_ohm": 9000}
    with pytest.raises(MeasureError):
        bench.divider("ratio = 1.5\ninput_ohm = 9000\nfb_ohm = 2000\n")


# out1 for the target

def test_drive_level_of_a_stage_on_target():
    assert bench.drive_level("drive_v = 0.6371\nvout_v = 0.9004\n", 0.9) == pytest.approx(0.6371)


@pytest.mark.parametrize("vout", [0.9011, 0.8989])
def test_drive_level_off_target_fails(vout):
    with pytest.raises(MeasureError, match="not 0.9"):
        bench.drive_level(f"drive_v = 0.6371\nvout_v = {vout}\n", 0.9)


@pytest.mark.parametrize("log", ["vout_v = 0.9\n", "drive_v = 0.6371\n", "drive_v = 0.6371\nvout_v = nan\n"])
def test_drive_level_without_a_value_fails(log):
    with pytest.raises(MeasureError):
        bench.drive_level(log, 0.9)


# matched devices

def test_matched_groups_are_the_models_groups():
    assert tuple(bench.MATCHED) == MATCHED_GROUPS


def sides(found):
    return {group: [[name for name, _, _ in side] for side in both] for group, both in found.items()}


def test_matched_devices_of_the_schematic():
    found = bench.matched_devices((CASES / "model_stage_schematic.spice").read_text())
    assert sides(found) == {"input_pair": [["xmib1", "xmib2"], ["xmia1", "xmia2"]],
                            "folding_source": [["xm1pb1"], ["xm1pa1"]],
                            "mirror": [["xm1nb1"], ["xm1na1"]]}
    assert found["input_pair"][0][1] == ("xmib2", "sg13_lv_nmos", pytest.approx(40.0))
    assert found["folding_source"][1][0][2] == pytest.approx(640.0)
    assert found["mirror"][0][0][2] == pytest.approx(27.0)


def test_matched_devices_of_the_extracted_stage():
    found = bench.matched_devices((CASES / "model_stage_extracted.spice").read_text())
    assert sides(found) == {"input_pair": [["x3"], ["x2"]], "folding_source": [["x1"], ["x0"]],
                            "mirror": [["x5"], ["x4"]]}
    assert [found[group][0][0][2] for group in MATCHED_GROUPS] == [pytest.approx(10.0), pytest.approx(20.0),
                                                                   pytest.approx(13.5)]


@pytest.mark.parametrize("old, new, message", [
    ("X3 tail inp fold_p", "X3 tail inq fold_p", "input_pair has 0 and 1"),
    ("X5 mir_out mir_in foot_mir vss sg13_lv_nmos ad=0.8p pd=5.3u as=0.8p ps=5.3u w=4.5u",
     "X5 mir_out mir_in foot_mir vss sg13_lv_nmos ad=0.8p pd=5.3u as=0.8p ps=5.3u w=9u", "not built of one unit"),
    ("X1 fold_p pfold vdd_fold vdd sg13_lv_pmos", "X1 fold_p pfold vdd_fold vdd sg13_lv_nmos", "not built of one unit"),
    ("w=8u l=2.5u pre_layout=0\nX1", "w=8q l=2.5u pre_layout=0\nX1", "8q"),
    ("w=5u l=2u pre_layout=0\nX3", "w=5u pre_layout=0\nX3", "no w and l"),
    ("w=5u l=2u pre_layout=0\nX3", "w=5u l=2u pre_layout=0 m\nX3", "no parameter"),
    ("w=5u l=2u pre_layout=0\nX3", "w=5u l=2u m=two\nX3", "not a number"),
    (".ends folded_cascode", "", "no whole subcircuit"),
    (".subckt folded_cascode", ".subckt first_stage", "no whole subcircuit"),
])
def test_matched_devices_of_a_garbled_stage_fail(old, new, message):
    text = (CASES / "model_stage_extracted.spice").read_text()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        bench.matched_devices(text.replace(old, new))


def test_a_stage_defined_twice_fails():
    text = (CASES / "model_stage_extracted.spice").read_text()
    with pytest.raises(MeasureError, match="twice"):
        bench.matched_devices(text + text)


def test_device_probes_sum_each_side():
    found = bench.matched_devices((CASES / "model_stage_extracted.spice").read_text())
    lines = bench.device_probes(found).splitlines()
    assert lines[:4] == ["let input_pair_0_gm_s = 0", "let input_pair_0_ids_a = 0",
                         "let input_pair_0_gm_s = input_pair_0_gm_s + @n.xfc.x3.nsg13_lv_nmos[gm]",
                         "let input_pair_0_ids_a = input_pair_0_ids_a + abs(@n.xfc.x3.nsg13_lv_nmos[ids])"]
    assert "let folding_source_1_gm_s = folding_source_1_gm_s + @n.xfc.x0.nsg13_lv_pmos[gm]" in lines
    assert [line for line in lines if line.startswith("print")] == [
        f"print {group}_{index}_gm_s {group}_{index}_ids_a" for group in MATCHED_GROUPS for index in (0, 1)]


SIDES_LOG = "".join(f"{group}_{index}_gm_s = {gm * (1 + index)}\n{group}_{index}_ids_a = {amps}\n"
                    for group, gm, amps in (("input_pair", 0.8e-3, 32e-6), ("folding_source", 0.96e-3, 40e-6),
                                            ("mirror", 0.16e-3, 8e-6))
                    for index in (0, 1))


def test_matched_sides_take_the_printed_sums_and_the_netlist_areas():
    found = bench.matched_devices((CASES / "model_stage_schematic.spice").read_text())
    groups = bench.matched_sides(SIDES_LOG, found)
    assert groups["input_pair"][0] == {"device": "sg13_lv_nmos", "area_um2": pytest.approx(80.0),
                                       "transconductance_s": pytest.approx(0.8e-3), "current_a": pytest.approx(32e-6)}
    assert groups["input_pair"][1]["transconductance_s"] == pytest.approx(1.6e-3)
    assert groups["folding_source"][1]["device"] == "sg13_lv_pmos"
    assert groups["mirror"][1]["area_um2"] == pytest.approx(27.0)


@pytest.mark.parametrize("old, new", [("mirror_1_ids_a = 8e-06\n", ""), ("mirror_1_gm_s = 0.00032", "mirror_1_gm_s = 0"),
                                      ("input_pair_0_ids_a = 3.2e-05", "input_pair_0_ids_a = garbled")])
def test_matched_sides_with_a_missing_or_bad_value_fail(old, new):
    found = bench.matched_devices((CASES / "model_stage_schematic.spice").read_text())
    assert old in SIDES_LOG
    with pytest.raises(MeasureError):
        bench.matched_sides(SIDES_LOG.replace(old, new), found)


# logs and decks

def test_printed_takes_the_last_value():
    assert bench.printed("a = 1\nab = 7\na = 2.5e-3\n", "a") == pytest.approx(2.5e-3)


@pytest.mark.parametrize("log", ["b = 1\n", "a = nan\n", "a = 1.2.3\n", "a = \n"])
def test_printed_refuses_a_missing_or_garbled_value(log):
    with pytest.raises(MeasureError):
        bench.printed(log, "a")


@pytest.mark.parametrize("name, values, missing", [
    ("output_stage", {"VIN": 0.6, "VOUT": 0.9}, "VDD"),
    ("first_stage", {"VIN": 0.6, "VOUT": 0.9, "OUT1": 0.64, "INN_LOW": 0.55, "INN_HIGH": 0.65, "VIN_HIGH": 0.7,
                     "VIN_LOW": 0.5}, "DEVICES"),
])
def test_deck_with_a_value_missing(monkeypatch, name, values, missing):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(bench.BenchError, match=missing):
        bench.deck(name, values)
    assert bench.deck(name, values | {missing: 1.0}).startswith("nonquil model: ")


def test_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not run by signoff"):
        bench.environment()


def test_run_without_the_corner_supply(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "header.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_TEMP", "25"), ("SPICE_USERINIT_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_VDD"):
        bench.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.environment() == tmp_path
