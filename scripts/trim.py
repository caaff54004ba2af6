#!/usr/bin/env python3
"""Production trim of one channel: under signoff as the trim bench, or by hand per corner and seed."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dufel import corners, production  # noqa: E402
from dufel.ngspice import Session, SpiceError  # noqa: E402
from dufel.search import TrimError  # noqa: E402

ROOT = corners.ROOT
TITLE = "dufel-servo production trim"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", action="store_true", help="run as signoff's trim bench, from its SIGNOFF_ variables")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    if args.signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
        path = corners.channel_deck(folder / "trim.sp", TITLE, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        own = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        env = None
    else:
        folder = ROOT / "build" / "trim" / f"{args.corner}-{args.seed}"
        text, corner = corners.header(args.corner, args.seed)
        header, netlist, env = corners.prepare(folder, text)
        path = corners.channel_deck(folder / "trim.sp", TITLE, header, netlist)
        own = (float(corner["vdd"]), float(corner["temp"]))
        print(f"* corner {args.corner}, mismatch seed {args.seed}")

    try:
        with Session(path, cwd=folder, log=folder / "trim.log", env=env) as session:
            report = production.trim(session, (own, *production.EXTREMES))
    except (SpiceError, TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    production.print_report(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
