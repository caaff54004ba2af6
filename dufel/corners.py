"""Model sections and run set-up for a corner, outside signoff (make trim, make bench)."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "channel.limits.toml"
CELLS = ("bias_cell", "gm_stage", "switch_quad", "cm_loop", "offset_core", "trim_dac")


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def header(name, seed=None, temp=None, vdd=None):
    """Model libraries of the corner, mismatch sections with a seed, temperature and vdd."""
    corner = dict(corners()[name])
    corner["temp"] = corner["temp"] if temp is None else temp
    corner["vdd"] = corner["vdd"] if vdd is None else vdd
    end = "_mismatch" if seed else ""
    folder = kit() / "models"
    sections = {
        "MOShv": f"mos_{corner['process']}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
    }
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n", corner


def netlist():
    return "".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n" for cell in CELLS)


def prepare(folder, text):
    """A by-hand run folder: the header text and the cells' netlist written in it, and the
    ngspice environment. Returns (header path, netlist path, environment)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(text)
    (folder / "cells.spice").write_text(netlist())
    return folder / "header.spice", folder / "cells.spice", spiceinit(folder)


def spiceinit(folder):
    """ngspice start-up file with the kit's compiled device models, one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((kit() / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")


def channel_deck(path, title, header, netlist):
    """One channel in its bench fixture, for the trim and the sweep, which drive it through alter."""
    text = "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/channel.spice",
        f".include {ROOT}/benches/fixture.spice",
        "xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-12 itl1=400 rshunt=1e12",
        ".end",
    ])
    path = Path(path)
    path.write_text(text + "\n")
    return path
