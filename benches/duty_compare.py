#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

SEED_FIGURE = re.compile(r"^(seed\d\d_(?:low|high)_duty_[pn]_pct)\s*=\s*(\S*)\s*$")
SEED_LINE = re.compile(r"^seed\d\d_(?:low|high)_duty_")


class CompareError(ValueError):
    pass


def read_duties(text, where):
    """Every seed's duty figures of a duty bench log, by name."""
    values = {}
    for line in text.splitlines():
        if not SEED_LINE.match(line):
            continue
        match = SEED_FIGURE.match(line.strip())
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or value != value:
            raise CompareError(f"{where}: unreadable line {line.strip()!r}")
        name = match.group(1)
        if name in values and values[name] != value:
            raise CompareError(f"{where}: {name} printed twice")
        values[name] = value
    if not values:
        raise CompareError(f"{where}: no seed figures")
    return values


def compare(before, after):
    """Differences after - before for every figure, and the largest by size.
    A figure in one log and not the other fails."""
    missing = sorted(set(before) ^ set(after))
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise CompareError(f"{len(missing)} figures in one log only: {shown}")
    differences = {name: after[name] - before[name] for name in sorted(before)}
    worst = max(differences, key=lambda name: abs(differences[name]))
    return differences, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Seed by seed duty of two duty bench logs")
    parser.add_argument("before", type=Path)
    parser.add_argument("after", type=Path)
    parser.add_argument("--limit", type=float, default=0.05, help="largest difference allowed, in points")
    arguments = parser.parse_args(argv)
    try:
        before = read_duties(arguments.before.read_text(), arguments.before)
        after = read_duties(arguments.after.read_text(), arguments.after)
        differences, worst = compare(before, after)
    except (CompareError, OSError) as error:
        print(f"duty_compare: {error}", file=sys.stderr)
        return 1
    for name, difference in differences.items():
        print(f"{name}: {before[name]:.3f} to {after[name]:.3f} ({difference:+.3f})")
    over = [name for name, difference in differences.items() if abs(difference) > arguments.limit]
    print(f"largest_difference_pct = {differences[worst]:+.3f} ({worst})")
    print(f"cases_over_limit = {len(over)} of {len(differences)}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
