import sys
from pathlib import Path


class TimeError(ValueError):
    pass


def run_seconds(folder):
    """Wall time of one run folder: from its first command file to the last file written in it."""
    files = [path for path in Path(folder).iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    if not starts:
        raise TimeError(f"{folder}: no command file, so the run's start is unknown")
    start = min(starts)
    return max(path.stat().st_mtime for path in files) - start


def place(name):
    """The corner of a run folder, without its mismatch sample."""
    return name.split("_sample_")[0]


def bench_times(spec):
    """{bench: (runs, seconds summed, longest seconds, its corner)} for every testbench under spec."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"{spec}: no such folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [(run_seconds(run), place(run.name)) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise TimeError(f"{bench}: no runs")
        longest, where = max(runs)
        found[bench.name] = (len(runs), sum(seconds for seconds, _ in runs), longest, where)
    if not found:
        raise TimeError(f"{spec}: no testbench")
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: times.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        found = bench_times(arguments[0])
    except (TimeError, OSError) as error:
        print(f"cannot time the testbenches: {error}")
        return 2
    print(f"{'testbench':12s} {'runs':>5s} {'seconds':>8s} {'longest':>8s}  at")
    for bench, (runs, total, longest, where) in found.items():
        print(f"{bench:12s} {runs:5d} {total:8.0f} {longest:8.0f}  {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
