#!/usr/bin/env python3
"""A run's deck again, without its control block, with a nodeset of every node that wrnodev wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dufel.nodeset import solved_deck  # noqa: E402


def main(deck, nodes, out):
    out = Path(out)
    out.unlink(missing_ok=True)
    out.write_text(solved_deck(Path(deck).read_text(), Path(nodes).read_text()))


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
