import csv
import math
import shutil
from pathlib import Path

import pytest

from model import records
from model.parameters import ModelError

CASES = Path(__file__).resolve().parent / "cases"
LOG = "noise_error_db = 0.05\ntransistor_vout_v = 0.8998\ntransistor_uvrms = 12.1\n"


def write_runs(folder, corners=records.CORNERS, log=LOG):
    for corner in corners:
        run = folder / corner
        run.mkdir(parents=True)
        shutil.copy(CASES / "model_parameters.json", run / "parameters.json")
        (run / "command.log").write_text(log)


def read(path):
    with open(path) as file:
        return list(csv.reader(file))


def test_records_of_every_corner(tmp_path):
    write_runs(tmp_path / "runs")
    assert records.main([str(tmp_path / "runs"), str(tmp_path / "out")]) == 0
    for corner in records.CORNERS:
        spectrum = read(tmp_path / "out" / f"spectrum_{corner}.csv")
        assert spectrum[0][0] == "frequency_hz" and spectrum[0][-1] == "total_nv"
        for row in spectrum[1:]:
            terms = [float(value) for value in row[1:-1]]
            assert float(row[-1]) == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)), rel=1e-5)
        settling = read(tmp_path / "out" / f"settling_{corner}.csv")
        steps = [float(row[0]) for row in settling[1:]]
        assert steps[0] == 1 and steps[-1] == 200 and steps == sorted(steps)
        assert all(float(row[1]) >= float(row[2]) for row in settling[1:])
    gain = read(tmp_path / "out" / "gain_error.csv")
    assert [row[0] for row in gain[1:]] == list(records.CORNERS)
    # 0.8998 V against 1.5 times the case's 0.6 V input
    assert float(gain[1][-1]) == pytest.approx(-0.2, abs=1e-6)


def test_first_stage_density_at_both_ends(tmp_path):
    write_runs(tmp_path / "runs", corners=("tt",))
    p, _ = records.corner_runs(tmp_path / "runs", corners=("tt",))["tt"]
    header, rows = records.spectrum(p)
    first = header.index("first_stage_nv")
    for row in (rows[0], rows[-1]):
        expected = math.sqrt(p.first.S1w + p.first.K1 / row[0] ** p.first.a1) * 1e9
        assert row[first] == pytest.approx(expected, rel=1e-9)
    assert rows[0][first] > 5 * rows[-1][first]


def test_a_missing_corner_fails(tmp_path):
    write_runs(tmp_path / "runs", corners=("tt", "slow"))
    assert records.main([str(tmp_path / "runs"), str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("log", ["transistor_uvrms = 12.1\n", LOG.replace("0.8998", "0.89.98"),
                                 LOG.replace("0.05", "nan")])
def test_a_missing_or_garbled_figure_fails(tmp_path, log):
    write_runs(tmp_path / "runs", log=log)
    with pytest.raises(ModelError):
        records.corner_runs(tmp_path / "runs")
