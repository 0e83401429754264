import argparse
import time
from pathlib import Path

from sizing import design, spice, stacks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.stack_sweep")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", default="signoff/corners.limits.toml")
    args = parser.parse_args(argv)

    began = time.monotonic()
    summary = stacks.build(args.out, spice.corners(args.corners), design.cascode_units(), Path(args.out) / "spice")
    print(f"{'corner':10s} {'stack':6s} {'N':>2s} {'n':>6s} {'I_sq/nA':>8s} {'V_T0/V':>7s}")
    for corner, by_unit in summary.items():
        for unit, parts in by_unit.items():
            for count, acm in parts["series"].items():
                print(f"{corner:10s} {unit:6s} {count:>2s} {acm['n']:6.3f} {acm['isq'] * 1e9:8.2f} {acm['vt0']:7.4f}")
    print(f"stacks written to {args.out} in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
