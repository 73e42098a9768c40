"""Bench post scripts."""

import sys


def run(main, bench):
    """Run a post script's main; a missing or garbled input ends it with exit 1 and no figure."""
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
