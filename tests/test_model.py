import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import kit, nonquil
from model.nonquil import ModelError, Settling, load
from model.parameters import MATCHED_GROUPS, MatchedSide

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VALID = CASES / "model_parameters.json"
BOLTZMANN = 1.380649e-23


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's own default of abs=1e-12 would pass any two noise densities in V^2/Hz
    return pytest.approx(expected, rel=rel, abs=abs)


def changed(p, first=None, output=None, divider=None, **top):
    """A copy of p with some values replaced, by field name."""
    return dataclasses.replace(
        p,
        first=dataclasses.replace(p.first, **(first or {})),
        output=dataclasses.replace(p.output, **(output or {})),
        divider=dataclasses.replace(p.divider, **(divider or {})),
        **top,
    )


@pytest.fixture
def measured():
    return load(VALID)


@pytest.fixture
def valid(measured):
    # the two-pole loop of the textbook, without the first stage's second pole and the feedback pole
    return changed(measured, first={"f3": math.inf, "Cin1": 0.0})


def crossing_at(p, wu):
    """p with gm1 set so that |T(j wu)| = 1, given its p1, p2 and zero."""
    p = changed(p, first={"gm1": 1.0})
    return changed(p, first={"gm1": 1 / abs(complex(nonquil.loop_gain(p, wu)))})


def without_zero(p):
    return changed(p, output={"Rz": 1 / p.output.gm6})


# noise

def test_a_resistor_alone_gives_4ktr(valid):
    p = changed(valid, first={"S1w": 0.0, "K1": 0.0}, output={"S2w": 0.0, "K2": 0.0}, divider={"Rfb": 1e3},
                temperature_c=27.0)
    assert p.T == approx(300.15)
    assert math.sqrt(float(nonquil.divider_noise(p, 1e4))) == approx(4.07e-9, rel=1e-3)

    density = 4 * BOLTZMANN * 300.15 * 1e3
    assert nonquil.noise_density(p, [1e3, 1e5]) == approx([density, density], rel=1e-12)
    assert nonquil.integrated_noise(p) ** 2 == approx(density * (1e6 - 1e3), rel=1e-6)
    terms = nonquil.integrated_terms(p)
    assert terms["first_stage"] == 0 and terms["output_stage"] == 0
    assert terms["divider"] == approx(nonquil.integrated_noise(p), rel=1e-12)


def test_flicker_alone_integrates_to_k_ln_1000(valid):
    p = changed(valid, first={"S1w": 0.0, "K1": 1e-13, "a1": 1.0}, output={"S2w": 0.0, "K2": 0.0},
                divider={"Rfb": 0.0})
    assert nonquil.integrated_noise(p) ** 2 == approx(1e-13 * math.log(1000), rel=1e-6)

    steeper = changed(p, first={"a1": 2.0})
    assert nonquil.integrated_noise(steeper) ** 2 == approx(1e-13 * (1 / 1e3 - 1 / 1e6), rel=1e-6)
    assert nonquil.integrated_noise(p, 10.0, 1e4) ** 2 == approx(1e-13 * math.log(1000), rel=1e-6)


def test_each_stage_takes_its_own_flicker_exponent(valid):
    p = changed(valid, first={"S1w": 1e-16, "K1": 1e-13, "a1": 0.8}, output={"S2w": 4e-18, "K2": 1e-12, "a2": 1.2})
    assert float(nonquil.first_stage_noise(p, 1e4)) == approx(1e-16 + 1e-13 / 1e4 ** 0.8, rel=1e-12)
    assert float(nonquil.output_stage_noise(p, 1e4)) == approx(4e-18 + 1e-12 / 1e4 ** 1.2, rel=1e-12)


def test_output_stage_noise_is_referred_through_the_loading_of_out1(valid):
    p = changed(valid, first={"R1": 1e6, "C1": 0.0, "gm1": 1e-3}, output={"Cin2": 0.0, "Rz": 0.0, "Cc": 1e-12,
                                                                         "S2w": 1e-16, "K2": 0.0})
    f = 1e6
    w = 2 * math.pi * f
    expected = 1e-16 * ((1 / 1e6) ** 2 + (w * 1e-12) ** 2) / 1e-3 ** 2
    assert float(nonquil.output_stage_noise_at_input(p, f)) == approx(expected, rel=1e-12)

    # at w Rz Cc = 1 the Cc branch passes w Cc / sqrt(2)
    p = changed(p, first={"R1": 1e30}, output={"Rz": 1 / (w * 1e-12)})
    expected = 1e-16 * (w * 1e-12) ** 2 / 2 / 1e-3 ** 2
    assert float(nonquil.output_stage_noise_at_input(p, f)) == approx(expected, rel=1e-9)


def test_the_rising_output_stage_term_integrates_exactly(valid):
    # with Rz = 0 every capacitance at out1 goes to AC ground, so the term rises as f^2
    p = changed(valid, first={"S1w": 0.0, "K1": 0.0}, output={"Rz": 0.0, "K2": 0.0}, divider={"Rfb": 0.0})
    capacitance = p.first.C1 + p.output.Cin2 + p.output.Cc
    expected = p.output.S2w / p.first.gm1 ** 2 * ((1 / p.first.R1) ** 2 * (1e6 - 1e3)
                                                  + (2 * math.pi * capacitance) ** 2 * (1e18 - 1e9) / 3)
    assert nonquil.integrated_noise(p) ** 2 == approx(expected, rel=1e-5)


def test_noise_terms_add_up_to_the_density(valid):
    f = np.geomspace(1e3, 1e6, 7)
    terms = nonquil.noise_terms(valid, f)
    assert set(terms) == {"first_stage", "divider", "output_stage"}
    assert nonquil.noise_density(valid, f) == approx(sum(terms.values()), rel=1e-12)
    rms = nonquil.integrated_terms(valid)
    assert nonquil.integrated_noise(valid) == approx(math.sqrt(sum(value ** 2 for value in rms.values())),
                                                            rel=1e-9)


def test_a_band_must_rise_from_a_positive_frequency(valid):
    with pytest.raises(ModelError):
        nonquil.integrated_noise(valid, 1e6, 1e3)
    with pytest.raises(ModelError):
        nonquil.integrated_noise(valid, 0.0, 1e6)


# loop

def test_poles_and_zero_of_the_valid_set(valid):
    R2 = 20e3 * 9e3 / 29e3
    assert nonquil.dc_gain(valid) == approx(0.7e-3 * 20e6 * 5e-3 * R2, rel=1e-12)
    C1, C2, Cc = 0.5e-12, 10.5e-12, 10e-12
    b1 = (C1 + Cc) * 20e6 + (C2 + Cc) * R2 + 5e-3 * 20e6 * R2 * Cc
    assert nonquil.dominant_pole(valid) == approx(1 / b1, rel=1e-12)
    assert nonquil.output_pole(valid) == approx(b1 / (20e6 * R2 * (C1 * C2 + Cc * (C1 + C2))), rel=1e-12)
    # with the output stage's gain of 31, the textbook's short forms lie within 10 %
    assert nonquil.dominant_pole(valid) == approx(1 / (20e6 * 5e-3 * R2 * Cc), rel=0.1)
    assert nonquil.output_pole(valid) == approx(5e-3 * Cc / (C1 * C2 + Cc * (C1 + C2)), rel=0.1)
    assert nonquil.unity_gain_bandwidth(valid) == approx(0.7e-3 / Cc, rel=0.1)
    assert nonquil.compensation_zero(valid) == approx(1 / (10e-12 * 1900), rel=1e-12)


def test_the_zero_changes_side_at_rz_of_1_over_gm6(valid):
    assert nonquil.compensation_zero(changed(valid, output={"Rz": 0.0})) == approx(-5e-3 / 10e-12)
    assert nonquil.compensation_zero(without_zero(valid)) == math.inf
    assert nonquil.compensation_zero(changed(valid, output={"Rz": 400.0})) == approx(1 / (10e-12 * 200))


@pytest.mark.parametrize("ratio, margin", [(1.0, 45.0), (2.0, 63.43)])
def test_two_pole_phase_margin(valid, ratio, margin):
    p = without_zero(valid)
    wu = nonquil.output_pole(p) / ratio
    p = crossing_at(p, wu)
    assert nonquil.loop_gain_dc(p) > 1e4
    assert nonquil.unity_gain_frequency(p) == approx(wu, rel=1e-6)
    assert nonquil.phase_margin(p) == approx(margin, abs=0.5)


def test_a_left_half_plane_zero_raises_the_margin_and_a_right_half_plane_one_lowers_it(valid):
    p = crossing_at(without_zero(valid), nonquil.output_pole(valid) / 2)
    plain = nonquil.phase_margin(p)
    assert nonquil.phase_margin(changed(p, output={"Rz": 1e3})) > plain + 5
    assert nonquil.phase_margin(changed(p, output={"Rz": 0.0})) < plain - 5


def test_gain_margin_of_a_right_half_plane_zero(valid):
    # with p1 far below, the phase reaches -180 deg at sqrt(|z| p2), where |T| = GBW / |z|
    p = changed(valid, output={"Rz": 0.0})
    gbw = nonquil.loop_gain_dc(p) * nonquil.dominant_pole(p)
    expected = 20 * math.log10(abs(nonquil.compensation_zero(p)) / gbw)
    assert nonquil.gain_margin(p) == approx(expected, abs=0.05)
    assert nonquil.gain_margin(valid) == math.inf
    assert nonquil.gain_margin(without_zero(valid)) == math.inf


def test_a_loop_gain_below_1_has_no_crossing(valid):
    with pytest.raises(ModelError):
        nonquil.unity_gain_frequency(changed(valid, first={"R1": 1.0}))


# gain error and offset mean

def test_gain_error_of_a_loop_gain_of_1000():
    p = changed(load(VALID), first={"gm1": 1e-3, "R1": 1e5}, output={"gm6": 1e-3, "R2": 30e3},
                divider={"beta": 2 / 3, "Rdiv": 30e3})
    assert nonquil.loop_gain_dc(p) == approx(1000, rel=1e-12)
    assert nonquil.closed_loop_gain(p) == approx(1.5 * 1000 / 1001, rel=1e-12)
    assert nonquil.ratio_gain_error(p) == approx(0, abs=1e-15)
    assert nonquil.loop_gain_error(p) == approx(-1 / 1001, rel=1e-12)
    assert nonquil.gain_error(p) == approx(-1 / 1001, rel=1e-12)

    low = changed(p, divider={"beta": 0.6})
    assert nonquil.ratio_gain_error(low) == approx(1 / 0.9 - 1, rel=1e-12)
    assert nonquil.loop_gain_dc(low) == approx(900, rel=1e-12)
    assert 1 + nonquil.gain_error(low) == approx((1 / 0.9) * (900 / 901), rel=1e-12)


def test_offset_mean_carries_the_input_offset_through_the_divider(valid):
    assert nonquil.output_voltage(valid) == approx((0.6 + 0.1e-3) * 1.5, rel=1e-12)
    assert nonquil.offset_mean(valid) == approx(0.15e-3, rel=1e-9)
    assert nonquil.offset_mean(changed(valid, first={"Vos1": -0.1e-3})) < 0 < nonquil.offset_mean(valid)


# offset sigma

def side(**values):
    fields = {"device": "sg13_lv_nmos", "area": 10.0, "gm": 0.2e-3, "current": 10e-6}
    return MatchedSide(**(fields | values))


def with_group(p, group, first, second=None):
    """p with both sides of one matched group replaced."""
    return dataclasses.replace(p, matched=p.matched | {group: (first, second or first)})


def mismatch_kit(folder, nmos, pmos):
    """A kit folder whose only mismatch coefficients are (A_VT, A_beta) of each device."""
    (folder / kit.MOS_MISMATCH).write_text(
        f".param sg13g2_lv_nmos_delvto_mm = {nmos[0]}\n.param sg13g2_lv_nmos_factuo_mm = {nmos[1]}\n"
        f".param sg13g2_lv_pmos_delvto_mm = {pmos[0]}\n.param sg13g2_lv_pmos_factuo_mm = {pmos[1]}\n")
    return folder


def test_one_side_of_known_sigma():
    assert nonquil.pelgrom_sigma(4e-3, 10) == approx(4e-3 / math.sqrt(10))
    assert nonquil.side_variance(side(), 0.2e-3, 4e-3, 0.0) == approx(4e-3 ** 2 / 10, rel=1e-12)

    # 1 % of 10 uA over 0.2 mS is 0.5 mV
    assert nonquil.side_variance(side(area=100.0), 0.2e-3, 0.0, 0.1) == approx(0.5e-3 ** 2, rel=1e-12)


def test_side_sigma_falls_as_1_over_sqrt_area():
    base = nonquil.side_variance(side(), 0.2e-3, 4e-3, 0.01)
    assert nonquil.side_variance(side(area=40.0), 0.2e-3, 4e-3, 0.01) == approx(base / 4, rel=1e-12)


def test_a_load_side_is_referred_through_the_pair_gm():
    # a load of twice the pair's gm doubles its threshold sigma at the input, and its current counts over gm_in
    assert nonquil.side_variance(side(gm=0.4e-3), 0.2e-3, 4e-3, 0.0) == approx(4 * 4e-3 ** 2 / 10, rel=1e-12)
    assert nonquil.side_variance(side(current=20e-6, area=100.0), 0.4e-3, 0.0, 0.1) == approx(0.5e-3 ** 2,
                                                                                              rel=1e-12)


@pytest.mark.parametrize("first, second", [(0.7e-3, 0.9e-3), (0.9e-3, 0.7e-3)])
def test_the_pair_gm_is_the_mean_of_its_sides(valid, first, second):
    p = with_group(valid, "input_pair", side(gm=first), side(gm=second))
    assert nonquil.pair_transconductance(p) == approx(0.8e-3, rel=1e-12)


def test_input_offset_sigma_of_the_valid_set(valid, tmp_path):
    # only the nmos threshold: both sides of the pair at 4 mV um over 20 um, and of the mirror at gm 0.2 gm_in
    nmos = mismatch_kit(tmp_path, (4e-3, 0.0), (0.0, 0.0))
    expected = math.sqrt(2 * (4e-3 / 20) ** 2 + 2 * (4e-3 / math.sqrt(108) * 0.16 / 0.8) ** 2)
    assert nonquil.input_offset_sigma(valid, nmos) == approx(expected, rel=1e-12)

    # only the pmos threshold: the folding sources at gm 1.2 gm_in
    pmos = mismatch_kit(tmp_path, (0.0, 0.0), (4e-3, 0.0))
    expected = math.sqrt(2) * 4e-3 / math.sqrt(2560) * 0.96 / 0.8
    assert nonquil.input_offset_sigma(valid, pmos) == approx(expected, rel=1e-12)

    # only the current factors: 1 % um over each side's area, times I / gm_in
    current = mismatch_kit(tmp_path, (0.0, 0.01), (0.0, 0.01))
    expected = math.sqrt(2 * sum((0.01 / math.sqrt(area) * amps / 0.8e-3) ** 2
                                 for area, amps in ((400, 32e-6), (2560, 40e-6), (108, 8e-6))))
    assert nonquil.input_offset_sigma(valid, current) == approx(expected, rel=1e-12)


def test_the_port_gm1_does_not_refer_the_mismatch(valid, tmp_path):
    kit_folder = mismatch_kit(tmp_path, (4e-3, 0.005), (2e-3, 0.003))
    plain = nonquil.input_offset_sigma(valid, kit_folder)
    assert nonquil.input_offset_sigma(changed(valid, first={"gm1": 2e-3}), kit_folder) == approx(plain, rel=1e-12)

    # a pair of twice the gm halves every load's part and keeps its own threshold part
    only_threshold = mismatch_kit(tmp_path, (4e-3, 0.0), (0.0, 0.0))
    strong = with_group(valid, "input_pair", side(area=400.0, gm=1.6e-3, current=32e-6))
    expected = math.sqrt(2 * (4e-3 / 20) ** 2 + 2 * (4e-3 / math.sqrt(108) * 0.16 / 1.6) ** 2)
    assert nonquil.input_offset_sigma(strong, only_threshold) == approx(expected, rel=1e-12)


def test_each_side_takes_its_own_sides_values(valid, tmp_path):
    only_threshold = mismatch_kit(tmp_path, (4e-3, 0.0), (0.0, 0.0))
    uneven = with_group(valid, "mirror", side(area=108.0, gm=0.16e-3), side(area=27.0, gm=0.32e-3))
    expected = math.sqrt(2 * (4e-3 / 20) ** 2 + (4e-3 / math.sqrt(108) * 0.2) ** 2
                         + (4e-3 / math.sqrt(27) * 0.4) ** 2)
    assert nonquil.input_offset_sigma(uneven, only_threshold) == approx(expected, rel=1e-12)


def test_divider_ratio_and_output_sigma(valid):
    # beta = 2/3 of three equal units moves by sqrt(6) / 9 of a unit's relative sigma
    assert nonquil.ratio_sigma(0.01, 1, 2) == approx(0.01 * math.sqrt(6) / 9, rel=1e-12)
    assert nonquil.ratio_sigma(0.01, 1, 1) == approx(0.01 / 4 * math.sqrt(2), rel=1e-12)

    vout = nonquil.output_voltage(valid)
    beta = valid.divider.beta
    assert nonquil.output_offset_sigma(valid, 1e-3, 0.0) == approx(1e-3 / beta, rel=1e-12)
    assert nonquil.output_offset_sigma(valid, 0.0, 1e-3) == approx(vout * 1e-3 / beta, rel=1e-12)


def test_rppd_unit_sigma_scales_each_term_with_its_own_geometry():
    assert nonquil.rppd_unit_sigma(4, 25, 1.0, 0, 0) == approx(0.001, rel=1e-12)
    assert nonquil.rppd_unit_sigma(4, 25, 0, 0.02, 0) == approx(0.02 / 5 / 4, rel=1e-12)
    assert nonquil.rppd_unit_sigma(4, 25, 0, 0, 0.02) == approx(0.02 / 2 / 25, rel=1e-12)


def test_the_kit_and_the_schematic_give_the_coefficients():
    assert kit.mos_mismatch("sg13_lv_nmos") == (0.0039, 0.005)
    assert kit.mos_mismatch("sg13_lv_pmos") == (0.0022, 0.0033)
    assert kit.rppd_mismatch() == (1.5, 0.01, 0.01)
    assert kit.divider_units() == (4.0, approx(22.8), 1, 2)


def test_offset_sigma_of_the_valid_set(valid):
    # the input part through 1 / beta and the divider part, each from the kit
    sigma_in = nonquil.input_offset_sigma(valid)
    beta, vout = valid.divider.beta, nonquil.output_voltage(valid)
    expected = math.hypot(sigma_in / beta, vout * nonquil.divider_ratio_sigma() / beta)
    assert nonquil.offset_sigma(valid) == approx(expected, rel=1e-12)
    assert 0.5e-3 < nonquil.offset_sigma(valid) < 2e-3


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(ModelError):
        kit.mos_mismatch("sg13_lv_nmos", tmp_path)
    with pytest.raises(ModelError):
        kit.rppd_mismatch(tmp_path / "none")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError):
        kit.mos_mismatch("sg13_lv_nmos")


def test_a_garbled_kit_or_divider_fails(tmp_path):
    (tmp_path / kit.MOS_MISMATCH).write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n"
                                             ".param sg13g2_lv_nmos_factuo_mm = lots\n")
    with pytest.raises(ModelError):
        kit.mos_mismatch("sg13_lv_nmos", tmp_path)
    with pytest.raises(ModelError):
        kit.mos_mismatch("sg13_lv_pmos", tmp_path)

    divider = tmp_path / "feedback.spice"
    divider.write_text("xrf top fb vss rppd w=2u l=22.8u b=0\nxrg1 fb vss vss rppd w=2u l=20u b=0\n")
    with pytest.raises(ModelError):
        kit.divider_units(divider)
    divider.write_text("xrf top fb vss rppd w=2u l=22.8u b=0\n")
    with pytest.raises(ModelError):
        kit.divider_units(divider)


def rppd_samples(folder, seed, units):
    """One ngspice run of units lone rppd units at 1 uA and units dividers at 1 V, kit mismatch at tt."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {models / 'osdi' / 'r3_cmc.osdi'}\n")
    lines = ["rppd mismatch samples", f".lib {models / 'models' / 'cornerRES.lib'} res_typ_mismatch", ".temp 25",
             f".options seed={seed}", "vtop top 0 1"]
    w, l, _, _ = kit.divider_units()
    size = f"w={w:g}u l={l:g}u"
    for index in range(units):
        lines += [f"i{index} 0 n{index} 1u", f"xr{index} n{index} 0 0 rppd {size} b=0",
                  f"xf{index} top fb{index} 0 rppd {size} b=0",
                  f"xga{index} fb{index} mid{index} 0 rppd {size} b=0",
                  f"xgb{index} mid{index} 0 0 rppd {size} b=0"]
    lines += [".control", "set wr_singlescale", "op",
              "wrdata units.txt " + " ".join(f"v(n{index})" for index in range(units)),
              "wrdata ratios.txt " + " ".join(f"v(fb{index})" for index in range(units)), ".endc", ".end"]
    (folder / "samples.spice").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "samples.spice"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    resistance = np.loadtxt(folder / "units.txt", ndmin=1)[1:] / 1e-6
    ratio = np.loadtxt(folder / "ratios.txt", ndmin=1)[1:]
    assert len(resistance) == len(ratio) == units, done.stdout
    return resistance, ratio


def test_rppd_mismatch_agrees_with_the_kit_monte_carlo(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    # ngspice expands subcircuits in a time that grows with their square, so runs stay at 1000 resistors
    resistance, ratio = [], []
    for seed in range(1, 5):
        folder = tmp_path / str(seed)
        folder.mkdir()
        found = rppd_samples(folder, seed, 250)
        resistance.append(found[0])
        ratio.append(found[1])
    resistance, ratio = np.concatenate(resistance), np.concatenate(ratio)
    assert 1450 < resistance.mean() < 1550

    # 1000 samples estimate a sigma within 2.2 % (one sigma)
    w, l, _, _ = kit.divider_units()
    unit = nonquil.rppd_unit_sigma(w, l, *kit.rppd_mismatch())
    assert resistance.std(ddof=1) / resistance.mean() == approx(unit, rel=0.08)
    assert ratio.mean() == approx(2 / 3, abs=1e-4)
    assert ratio.std(ddof=1) == approx(nonquil.ratio_sigma(unit, 1, 2), rel=0.08)
    assert ratio.std(ddof=1) == approx(nonquil.divider_ratio_sigma(), rel=0.08)


# step response

@pytest.mark.parametrize("tau", [0.0, 3e-10, -3e-10])
def test_two_pole_step_error_is_the_textbook_second_order_response(valid, tau):
    p = crossing_at(without_zero(valid), nonquil.output_pole(valid))
    p = changed(p, output={"Rz": 1 / p.output.gm6 + tau / p.output.Cc})
    assert nonquil.zero_time_constant(p) == approx(tau, abs=1e-21)
    p1, p2, T0 = nonquil.dominant_pole(p), nonquil.output_pole(p), nonquil.loop_gain_dc(p)
    a, b, c = 1 / (p1 * p2), 1 / p1 + 1 / p2 + T0 * tau, 1 + T0
    natural = math.sqrt(c / a)
    damping = b / a / (2 * natural)
    assert 0.2 < damping < 0.8
    ringing = natural * math.sqrt(1 - damping ** 2)
    t = np.linspace(0, 10 / natural, 50)
    decay = np.exp(-damping * natural * t)
    error = decay * (np.cos(ringing * t) + damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * t))

    # the zero adds tau times the rate of the response without it
    rate = natural / math.sqrt(1 - damping ** 2) * decay * np.sin(ringing * t)
    assert nonquil.step_error(p, t) == approx(error - tau * rate, abs=1e-9)


def test_near_double_poles_give_the_critically_damped_response(valid):
    # p2 = 4 GBW puts the two closed-loop poles together, where the error is (1 - r t) exp(r t)
    p = without_zero(valid)
    p2 = nonquil.output_pole(p)
    p = changed(p, first={"gm1": p.first.gm1 * p2 / 4 / (nonquil.loop_gain_dc(p) * nonquil.dominant_pole(p))})
    r1, r2 = nonquil.closed_loop_poles(p)
    assert abs(r1 - r2) < 1e-2 * abs(r1)
    r = 0.5 * (r1 + r2).real
    t = np.linspace(0, 20 / abs(r), 40)
    assert nonquil.step_error(p, t) == approx((1 - r * t) * np.exp(r * t), abs=1e-3)


def test_single_pole_settles_in_ln_1000_time_constants(valid):
    tiny = 1e-18
    p = changed(without_zero(valid), first={"C1": tiny}, output={"Cin2": tiny, "C2": tiny}, CL=tiny)
    assert nonquil.output_pole(p) > 1e6 * nonquil.unity_gain_bandwidth(p)
    closed_loop = p.divider.beta * nonquil.unity_gain_bandwidth(p)
    assert nonquil.linear_settling_time(p, 1e-3) == approx(math.log(1000) / closed_loop, rel=0.01)
    assert nonquil.linear_settling_time(p, 1e-2) == approx(math.log(100) / closed_loop, rel=0.01)


def test_settling_is_the_last_exit_from_the_band(valid):
    p = crossing_at(without_zero(valid), nonquil.output_pole(valid))
    level = 1e-3
    settled = nonquil.linear_settling_time(p, level)
    assert abs(nonquil.step_error(p, settled)) == approx(level, rel=1e-6)
    later = np.linspace(settled * (1 + 1e-9), 20 * settled, 20001)
    assert np.abs(nonquil.step_error(p, later)).max() <= level
    earlier = np.linspace(0, settled, 20001)
    assert np.abs(nonquil.step_error(p, earlier)).max() > level


def test_slew_rate_of_each_direction(valid):
    assert nonquil.slew_rate(valid, rising=True) == approx(60e-6 / 10e-12)
    assert nonquil.slew_rate(valid, rising=False) == approx(60e-6 / 10e-12)
    weak = changed(valid, output={"I7": 30e-6})
    assert nonquil.slew_rate(weak, rising=False) == approx(30e-6 / 10.5e-12)
    assert nonquil.slew_rate(weak, rising=True) == approx(60e-6 / 10e-12)


def test_a_large_step_slews_then_settles(valid):
    rate = 60e-6 / 10e-12
    e0 = rate / (valid.divider.beta * nonquil.dc_gain(valid) * nonquil.dominant_pole(valid))
    assert nonquil.linear_range(valid, rate) == approx(e0, rel=1e-12)

    step = 1.0
    assert step > 5 * e0
    found = nonquil.settling(valid, step)
    assert found.slew == approx((step - e0) / rate, rel=1e-12)
    linear = nonquil.linear_settling_time(valid, 1e-3 * step / e0)
    assert found.total == approx(found.slew + linear, rel=1e-12)


def test_a_small_step_does_not_slew(valid):
    e0 = nonquil.linear_range(valid, nonquil.slew_rate(valid, rising=True))
    found = nonquil.settling(valid, 0.5 * e0)
    assert found.slew == 0
    assert found.total == approx(nonquil.linear_settling_time(valid, 1e-3), rel=1e-12)
    assert nonquil.settling(valid, 0.5 * e0, band=1e-2 * 0.5 * e0).total < found.total


def test_a_falling_step_on_a_weak_sink_is_the_slower(valid):
    weak = changed(valid, output={"I7": 10e-6})
    rising, falling = nonquil.settling(weak, 0.15), nonquil.settling(weak, -0.15)
    assert falling.slew > rising.slew and falling.total > rising.total
    assert nonquil.slowest([rising, falling]) == falling
    assert nonquil.slowest([falling, rising]) == falling


def test_slowest_picks_the_larger_total_in_either_order():
    quick, slow = Settling(1e-9, 2e-7), Settling(0.0, 3e-7)
    assert nonquil.slowest([quick, slow]) == slow
    assert nonquil.slowest([slow, quick]) == slow


def test_an_unstable_loop_or_a_zero_step_fails(valid):
    with pytest.raises(ModelError):
        nonquil.settling(valid, 0.0)

    # a right-half-plane zero below the crossing takes the closed loop over
    unstable = changed(valid, output={"Rz": 0.0, "gm6": 1e-6})
    with pytest.raises(ModelError):
        nonquil.closed_loop_poles(unstable)


# parameter file

def test_the_valid_file_loads(valid):
    assert valid.corner == "tt"
    assert valid.T == approx(298.15)
    assert valid.first.gm1 == 0.7e-3 and valid.output.I7 == 280e-6
    assert valid.divider.beta == approx(2 / 3) and valid.CL == 10e-12 and valid.vin == 0.6
    assert tuple(valid.matched) == MATCHED_GROUPS
    assert valid.matched["folding_source"][1] == MatchedSide("sg13_lv_pmos", 2560.0, 0.96e-3, 40e-6)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        load(tmp_path / "none.json")
    with pytest.raises(ModelError, match="not JSON"):
        load(CASES / "model_parameters_truncated.json")
    binary = tmp_path / "binary.json"
    binary.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(ModelError):
        load(binary)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ModelError):
        load(listed)


def paths(data, prefix=()):
    for key, value in data.items():
        if isinstance(value, dict):
            yield from paths(value, prefix + (key,))
        else:
            yield prefix + (key,)


VALID_DATA = json.loads(VALID.read_text())


def edited(tmp_path, path, value=None, drop=False):
    data = json.loads(VALID.read_text())
    place = data
    for key in path[:-1]:
        place = place[key]
    if drop:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    target = tmp_path / "parameters.json"
    target.write_text(json.dumps(data))
    return target


@pytest.mark.parametrize("path", list(paths(VALID_DATA)) + [("first_stage",), ("divider",)], ids=".".join)
def test_every_missing_key_fails_and_is_named(tmp_path, path):
    with pytest.raises(ModelError, match=path[-1]):
        load(edited(tmp_path, path, drop=True))


@pytest.mark.parametrize("path", [path for path in paths(VALID_DATA) if path != ("corner",)], ids=".".join)
@pytest.mark.parametrize("value", ["1e-3", None, True, [1.0]])
def test_a_value_that_is_not_a_number_fails(tmp_path, path, value):
    with pytest.raises(ModelError, match=path[-1]):
        load(edited(tmp_path, path, value))


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity"])
def test_a_value_that_is_not_finite_fails(tmp_path, text):
    target = tmp_path / "parameters.json"
    target.write_text(VALID.read_text().replace('"output_resistance_ohm": 20e6', f'"output_resistance_ohm": {text}'))
    assert text in target.read_text()
    with pytest.raises(ModelError, match="output_resistance_ohm"):
        load(target)


@pytest.mark.parametrize("path, value", [
    (("first_stage", "output_resistance_ohm"), -20e6),
    (("first_stage", "transconductance_s"), 0.0),
    (("first_stage", "output_capacitance_f"), -1e-15),
    (("first_stage", "noise_white_v2_hz"), -1e-16),
    (("output_stage", "zero_resistance_ohm"), -1.0),
    (("output_stage", "compensation_capacitance_f"), 0.0),
    (("output_stage", "sink_current_a"), -1e-6),
    (("divider", "ratio"), 1.5),
    (("divider", "ratio"), 0.0),
    (("divider", "resistance_ohm"), -2e3),
    (("load_capacitance_f",), -10e-12),
    (("temperature_c",), -300.0),
    (("corner",), ""),
    (("corner",), 3),
    (("first_stage",), [1, 2]),
])
def test_a_non_physical_value_fails(tmp_path, path, value):
    with pytest.raises(ModelError, match=path[-1]):
        load(edited(tmp_path, path, value))


@pytest.mark.parametrize("path, value, named", [
    (("matched_groups", "mirror", 0, "area_um2"), 0.0, "area_um2"),
    (("matched_groups", "input_pair", 1, "transconductance_s"), -0.8e-3, "transconductance_s"),
    (("matched_groups", "folding_source", 0, "current_a"), "40e-6", "current_a"),
    (("matched_groups", "folding_source", 1, "device"), "", "device"),
    (("matched_groups", "folding_source", 1, "device"), 3, "device"),
    (("matched_groups", "mirror", 0), [1, 2], "mirror"),
    (("matched_groups", "mirror"), [{}, {}, {}], "mirror"),
    (("matched_groups",), [], "matched_groups"),
    (("matched_groups", "tail"), [{}, {}], "tail"),
])
def test_a_garbled_matched_side_fails(tmp_path, path, value, named):
    with pytest.raises(ModelError, match=named):
        load(edited(tmp_path, path, value))


@pytest.mark.parametrize("key", ["device", "area_um2", "transconductance_s", "current_a"])
def test_a_side_without_a_value_fails(tmp_path, key):
    with pytest.raises(ModelError, match=key):
        load(edited(tmp_path, ("matched_groups", "mirror", 1, key), drop=True))


def test_extra_keys_are_allowed(tmp_path):
    assert load(edited(tmp_path, ("first_stage", "slew_note"), "measured at tt")) == load(VALID)


# command line

def run_model(*arguments):
    return subprocess.run([sys.executable, "-m", "model.nonquil", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_the_command_prints_every_figure():
    done = run_model(VALID)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == ["noise_uvrms", "noise_first_stage_uvrms", "noise_divider_uvrms",
                             "noise_output_stage_uvrms", "dc_gain_db", "ugf_mhz", "pm_deg", "gain_error_pct",
                             "offset_mean_mv", "offset_sigma_mv", "settle_ns", "slew_ns"]
    values = {name: float(value) for name, value in printed.items()}
    p = load(VALID)
    assert values["noise_uvrms"] == approx(nonquil.integrated_noise(p) * 1e6, rel=1e-4)
    assert values["dc_gain_db"] == approx(20 * math.log10(nonquil.dc_gain(p)), rel=1e-4)
    assert values["settle_ns"] == approx(nonquil.settling(p, -0.15).total * 1e9, rel=1e-4)


def test_the_command_fails_on_a_bad_file(tmp_path):
    done = run_model(edited(tmp_path, ("divider", "resistance_ohm"), -2e3))
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and "resistance_ohm" in done.stderr
    assert run_model(tmp_path / "none.json").returncode != 0


# the first stage's second pole and the feedback pole

@pytest.mark.parametrize("field", ["f3", "Cin1"])
def test_a_pole_at_the_crossover_takes_45_degrees(valid, field):
    p = without_zero(valid)
    wu = nonquil.output_pole(p) / 1e4
    plain = crossing_at(p, wu)
    value = wu / (2 * math.pi) if field == "f3" else 1 / (wu * p.divider.Rfb)
    slowed = crossing_at(changed(p, first={field: value}), wu)
    assert nonquil.unity_gain_frequency(slowed) == approx(wu, rel=1e-6)
    assert nonquil.phase_margin(plain) - nonquil.phase_margin(slowed) == approx(45.0, abs=0.1)


def test_four_poles_reach_minus_180_degrees(measured):
    margin = nonquil.gain_margin(measured)
    assert math.isfinite(margin) and margin > 0
    w = nonquil.first_crossing(lambda w: nonquil.loop_phase(measured, w) + math.pi, *nonquil.scan_limits(measured))
    assert abs(complex(nonquil.loop_gain(measured, w))) == approx(10 ** (-margin / 20), rel=1e-6)


def integrated_step_error(p, t_end, steps):
    """1 - y/y(inf) of beta H's step response by RK4 on its controllable canonical form."""
    numerator, denominator = nonquil.closed_loop(p)
    d = denominator.trim().coef
    n = np.zeros(len(d) - 1)
    n[:len(numerator.coef)] = numerator.coef
    n, d = n / d[-1], d / d[-1]
    order = len(d) - 1
    a = np.zeros((order, order))
    a[:-1, 1:] = np.eye(order - 1)
    a[-1, :] = -d[:-1]
    b = np.zeros(order)
    b[-1] = 1.0
    final = n[0] / d[0]
    x, dt = np.zeros(order), t_end / steps
    errors = [1.0]
    for _ in range(steps):
        k1 = a @ x + b
        k2 = a @ (x + dt / 2 * k1) + b
        k3 = a @ (x + dt / 2 * k2) + b
        k4 = a @ (x + dt * k3) + b
        x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        errors.append(1 - (n @ x) / final)
    return np.linspace(0, t_end, steps + 1), np.array(errors)


def test_step_error_of_four_poles_matches_an_integration(measured):
    poles = nonquil.closed_loop_poles(measured)
    assert len(poles) == 4
    fastest, slowest = max(abs(r) for r in poles), min(abs(r.real) for r in poles)
    t, errors = integrated_step_error(measured, 10 / slowest, int(200 * fastest / slowest) + 1000)
    assert nonquil.step_error(measured, t) == approx(errors, abs=1e-6)
    assert nonquil.step_error(measured, 0.0) == approx(1.0, abs=1e-12)
