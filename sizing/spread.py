import argparse
import math
import re
import sys
from pathlib import Path

from . import acm

# P. Aguirre and F. Silveira, "Bias Circuit Design for Low-Voltage Cascode Transistors", SBCCI 2006,
# Section 5 (Figures 9 and 10): V_D1 of 10 measured samples, normalized to their mean
MEASURED_SIGMA_PCT = 2.58
MEASURED_WORST_PCT = 8.0
MEASURED_SAMPLES = 10
STACKS = ("pmos", "nmos", "bias")
LEAST_SAMPLES = 10


def printed_values(log, names):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = acm.number(match.group(1), float(match.group(2)))
            except ValueError:
                raise acm.InputError(f"{log}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise acm.InputError(f"{log}: {', '.join(missing)} not printed")
    return found


def samples(folder):
    """V_D1 of each stack in every mismatch sample's headroom run under folder."""
    logs = sorted(Path(folder).rglob("run.log"))
    if len(logs) < LEAST_SAMPLES:
        raise acm.InputError(f"{len(logs)} headroom runs under {folder}, fewer than {LEAST_SAMPLES}")
    names = [f"vd1_{stack}_v" for stack in STACKS]
    runs = [printed_values(log, names) for log in logs]
    return {stack: [run[f"vd1_{stack}_v"] for run in runs] for stack in STACKS}


def spread(values):
    """Mean, sample standard deviation and the largest deviation from the mean."""
    if len(values) < 2:
        raise acm.InputError("a spread needs two or more samples")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise acm.InputError(f"V_D1 averages {mean:.4g} V, which is not a drain voltage")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(abs(value - mean) for value in values)
    return mean, sigma, worst


def report(found, out=sys.stdout):
    print(f"V_D1 over {len(found[STACKS[0]])} mismatch samples at tt, schematic, against the method paper's "
          f"{MEASURED_SAMPLES} measured samples (sigma {MEASURED_SIGMA_PCT} %, worst under {MEASURED_WORST_PCT} %)",
          file=out)
    for stack in STACKS:
        mean, sigma, worst = spread(found[stack])
        print(f"vd1_{stack}_mean_v = {mean:.5g}", file=out)
        print(f"vd1_{stack}_sigma_pct = {100 * sigma / mean:.3g}", file=out)
        print(f"vd1_{stack}_worst_pct = {100 * worst / mean:.3g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of V_D1 in both stacks over the headroom mismatch runs")
    parser.add_argument("folder", help="the --out folder of signoff sim headroom --samples N")
    args = parser.parse_args(argv)
    try:
        report(samples(args.folder))
    except acm.InputError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
