#!/usr/bin/env python3
"""Run the channel's transistor benches at one corner, optionally at another supply or temperature."""

import argparse
import subprocess
import sys

BENCHES = ["suppress", "gain", "flat", "loops", "idd", "vce", "leak", "noise", "startup"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args()

    command = ["signoff", "sim", "signoff/channel.toml", *args.benches, "--corner", args.corner, "--samples", "0"]
    for name in ("temp", "vdd"):
        if getattr(args, name):
            command += ["--at", f"{name}={getattr(args, name)}"]
    return subprocess.run(command).returncode


if __name__ == "__main__":
    sys.exit(main())
