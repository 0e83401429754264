import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import budget  # noqa: E402

LINE = ("powerdown_paths fast temp=125.0: ipd_ua=0.5652, pfold_clamp_ua=0.03309, "
        "output_header_ua=0.1575, named_share_pct=98.43")


def run(tmp_path, text, limit="0.8", name="ipd_ua"):
    log = tmp_path / "powerdown_paths.log"
    log.write_text(text)
    return budget.main([str(log), name, limit])


def test_the_named_figure_is_read_and_not_its_neighbours():
    assert budget.figure(LINE, "ipd_ua") == pytest.approx(0.5652)
    assert budget.figure(LINE, "output_header_ua") == pytest.approx(0.1575)


def test_under_and_at_the_budget_pass_and_over_fails(tmp_path):
    assert run(tmp_path, LINE + "\n") == 0
    assert run(tmp_path, LINE.replace("0.5652", "0.8") + "\n") == 0
    assert run(tmp_path, LINE.replace("0.5652", "0.9182") + "\n") == 1
    assert run(tmp_path, LINE + "\n", limit="0.4") == 1


def test_a_factor_of_ten_is_caught(tmp_path):
    assert run(tmp_path, LINE.replace("0.5652", "5.652") + "\n") == 1


@pytest.mark.parametrize("text", ["", "powerdown_paths fast: no figure, because the run stopped\n",
                                  LINE.replace("0.5652", "abc") + "\n", LINE.replace("0.5652", "nan") + "\n",
                                  LINE + ", ipd_ua=0.1\n"])
def test_a_missing_garbled_or_doubled_figure_fails(tmp_path, text):
    assert run(tmp_path, text) == 1


def test_a_missing_log_or_a_garbled_limit_fails(tmp_path):
    assert budget.main([str(tmp_path / "none.log"), "ipd_ua", "0.8"]) == 1
    assert run(tmp_path, LINE + "\n", limit="eight") == 1
