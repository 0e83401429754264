import pytest

from sizing import acm, spread


def write_runs(folder, values, line="vd1_nmos_v = 0.22"):
    for index, value in enumerate(values):
        run = folder / f"tt_sample_{index + 1}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"vout_v = 0.9\nvd1_pmos_v = {value}\n{line}\nvd1_bias_v = 0.25\n")


def test_spread_of_known_samples():
    mean, sigma, worst = spread.spread([0.2, 0.21, 0.22])
    assert mean == pytest.approx(0.21)
    assert sigma == pytest.approx(0.01)
    assert worst == pytest.approx(0.01)


@pytest.mark.parametrize("values", [[0.20, 0.20, 0.20, 0.24], [0.24, 0.20, 0.20, 0.20], [0.16, 0.20, 0.20, 0.20]])
def test_worst_deviation_in_either_direction(values):
    assert spread.spread(values)[2] == pytest.approx(0.03)


def test_samples_read_from_every_run(tmp_path):
    values = [0.2 + 0.001 * index for index in range(12)]
    write_runs(tmp_path, values)
    found = spread.samples(tmp_path)
    assert sorted(found["pmos"]) == pytest.approx(values)
    assert found["nmos"] == pytest.approx([0.22] * 12)
    assert found["bias"] == pytest.approx([0.25] * 12)


@pytest.mark.parametrize("line", ["vd1_nmos = 0.22", "vd1_nmos_v = 0.2.2", "vd1_nmos_v = nan"])
def test_a_missing_or_garbled_value_fails(tmp_path, line):
    write_runs(tmp_path, [0.2] * 12, line)
    with pytest.raises(acm.InputError):
        spread.samples(tmp_path)


def test_too_few_runs_fail(tmp_path):
    write_runs(tmp_path, [0.2] * 3)
    with pytest.raises(acm.InputError):
        spread.samples(tmp_path)


def test_a_negative_mean_is_no_drain_voltage():
    with pytest.raises(acm.InputError):
        spread.spread([-0.2, -0.21])
