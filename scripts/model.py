#!/usr/bin/env python3
"""The loop's model at one corner: the model bench (high-pass corners) or the settle bench (power-up and wake-up)."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dufel import corners, model  # noqa: E402
from dufel.ngspice import SpiceError  # noqa: E402

ROOT = corners.ROOT


def setup(args):
    """Run folder, header, netlist, supply and ngspice environment, under signoff or by hand."""
    if args.signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
        return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), None
    folder = ROOT / "build" / "model" / f"{args.bench}-{args.corner}"
    text, corner = corners.header(args.corner)
    header, netlist, env = corners.prepare(folder, text)
    return folder, header, netlist, float(corner["vdd"]), env


def print_parameters(found):
    print(f"r_load_ohm = {found.r_load:.6g}")
    print(f"c_load_pf = {found.c_load * 1e12:.6g}")
    print(f"gm_steer_us = {found.gm_steer * 1e6:.6g}")
    print(f"i_limit_ua = {found.i_limit * 1e6:.6g}")
    print(f"r_in_kohm = {found.r_in * 1e-3:.6g}")
    print(f"r_fast_kohm = {found.r_fast * 1e-3:.6g}")
    print(f"c_int_pf = {found.c_int * 1e12:.6g}")
    print(f"a0_db = {20 * math.log10(found.a0):.6g}")
    print(f"f_unity_mhz = {found.f_unity * 1e-6:.6g}")
    print(f"ota_limit_v = {found.ota_limit:.6g}")
    print(f"vos_mv = {found.vos * 1e3:.6g}")
    print(f"lsb_mv = {found.w0 * 1e3:.6g}")
    print(f"msb_mv = {found.w4 * 1e3:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "settle"))
    parser.add_argument("--signoff", action="store_true", help="run as signoff's bench, from its SIGNOFF_ variables")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    folder, header, netlist, vdd, env = setup(args)
    try:
        osdi = model.compile_model(folder)
        found, paths = model.parameters(folder, header, netlist, vdd, env)
        print_parameters(found)

        if args.bench == "model":
            modelled = model.model_high_pass(found, folder, osdi)
            measured = model.run_transistors(paths["transistors"], folder, env)
            print(f"hp_model_khz = {modelled * 1e-3:.6g}")
            print(f"hp_transistor_khz = {measured * 1e-3:.6g}")
            print(f"hp_error_pct = {abs(modelled - measured) / measured * 100:.6g}")

            modelled = model.model_high_pass(found, folder, osdi, fast=True)
            measured = model.run_transistors(paths["transistors_fast"], folder, env, mid_band=model.FAST_MID_BAND)
            print(f"fast_hp_model_khz = {modelled * 1e-3:.6g}")
            print(f"fast_hp_transistor_khz = {measured * 1e-3:.6g}")
            print(f"fast_error_pct = {abs(modelled - measured) / measured * 100:.6g}")
        else:
            settle, time, out = model.powerup(found, folder, osdi)
            print(f"settle_us = {settle * 1e6:.6g}")
            print(f"final_offset_mv = {out[-1] * 1e3:.6g}")

            settle, time, out = model.powerup(found, folder, osdi, wake=True)
            print(f"wake_settle_us = {settle * 1e6:.6g}")
    except SpiceError as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
