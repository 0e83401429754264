import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import times  # noqa: E402


def write_run(folder, start, stop, command="run.log.cmd"):
    folder.mkdir(parents=True)
    for name, when in ((command, start), ("run.sp", start + 1), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))


def test_a_run_lasts_from_its_command_to_its_last_file(tmp_path):
    write_run(tmp_path / "spec" / "settle" / "tt", 1000.0, 1315.0)
    assert times.run_seconds(tmp_path / "spec" / "settle" / "tt") == pytest.approx(315.0)


@pytest.mark.parametrize("seconds", [(40.0, 90.0), (90.0, 40.0)])
def test_the_longest_run_is_picked_in_either_order(tmp_path, seconds):
    for corner, length in zip(("fast", "slow"), seconds):
        write_run(tmp_path / "wakeup" / corner, 2000.0, 2000.0 + length)
    runs, total, longest, where = times.bench_times(tmp_path)["wakeup"]
    assert (runs, total, longest) == (2, pytest.approx(130.0), pytest.approx(90.0))
    assert where == ("slow" if seconds[1] > seconds[0] else "fast")


def test_samples_count_under_their_corner(tmp_path):
    for sample in (1, 2, 3):
        write_run(tmp_path / "offset" / f"tt_sample_{sample}", 0.0, 2.0 * sample)
    assert times.bench_times(tmp_path)["offset"] == (3, pytest.approx(12.0), pytest.approx(6.0), "tt")


def test_a_command_testbench_is_timed_from_its_command_file(tmp_path):
    write_run(tmp_path / "model" / "tt", 500.0, 534.0, command="command.log.cmd")
    assert times.bench_times(tmp_path)["model"][2] == pytest.approx(34.0)


def test_a_run_without_a_command_file_fails(tmp_path):
    run = tmp_path / "noise" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("x\n")
    with pytest.raises(times.TimeError):
        times.bench_times(tmp_path)


@pytest.mark.parametrize("make", ["missing", "empty", "bench_without_runs"])
def test_nothing_to_time_fails(tmp_path, make):
    spec = tmp_path / "spec"
    if make != "missing":
        spec.mkdir()
    if make == "bench_without_runs":
        (spec / "loop").mkdir()
    with pytest.raises(times.TimeError):
        times.bench_times(spec)
    assert times.main([str(spec)]) == 2
