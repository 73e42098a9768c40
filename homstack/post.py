"""Bench post scripts."""

import math
import sys


def run(main, bench):
    """Run a post script's main; a missing or garbled input ends it with exit 1 and no figure."""
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def emit(lines, figures):
    """Print a bench's lines, then its figures as 'name = number', once every figure is known
    to be finite: a figure that is not fails the bench before anything is printed."""
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.4f}")
