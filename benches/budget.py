import math
import re
import sys
from pathlib import Path


class BudgetError(ValueError):
    pass


def figure(line, name):
    """The value of one name=value pair in a testbench's summary line."""
    found = re.findall(rf"(?<![\w.]){re.escape(name)}=([^,\s]+)", line)
    if len(found) != 1:
        raise BudgetError(f"expected one {name} in the summary line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"{name}={found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{name}={found[0]} is not finite")
    return value


def verdict(value, limit):
    return "within" if value <= limit else "over"


def main(argv):
    if len(argv) != 3:
        print("usage: budget.py LOG FIGURE LIMIT", file=sys.stderr)
        return 2
    log, name, limit = argv
    try:
        limit = float(limit)
        lines = Path(log).read_text(errors="replace").splitlines()
        if not lines:
            raise BudgetError(f"{log} is empty")
        value = figure(lines[0], name)
    except (OSError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    result = verdict(value, limit)
    print(f"{name} = {value:g} against a budget of {limit:g}: {result}")
    return 0 if result == "within" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
