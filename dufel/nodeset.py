"""Operating points by continuation: a DC sweep of the supply, then a nodeset of its last point."""

import re
from pathlib import Path

from .ngspice import Session, SpiceError, trouble

# With the RF core extracted, ngspice's homotopies lose the channel's operating point at fast
# (a fold in gmin stepping, then NaN from the npn13G2 thermal nodes). The supply swept up from
# 2.5 V reaches it at every corner, each step starting from the last one's solution.
SWEEP_FROM = 2.5
SWEEP_STEP = 0.05

# ngspice's own homotopies solve the same DC equations, so their warnings spoil nothing when
# they converge; a transient operating point or an abort does.
HOMOTOPY = re.compile(r"gmin stepping failed|source stepping failed", re.I)


def analysis(session, line):
    """Run one analysis; SpiceError on any trouble but the warnings of a homotopy that converged."""
    text = session.command(line, check=False)
    if found := [printed for printed in trouble(text) if not HOMOTOPY.search(printed)]:
        raise SpiceError(f"'{line}' failed: {found[0]}")
    return text


def sweep(session, vdd):
    """Sweep vsupply from SWEEP_FROM to vdd; returns what ngspice printed. SpiceError if it stops short."""
    # The first Newton attempt from scratch always fails on the channel (NaN from the npn13G2
    # thermal nodes), so gmin stepping starts at once.
    session.command("option noopiter")
    text = analysis(session, f"dc vsupply {SWEEP_FROM:g} {vdd:g} {SWEEP_STEP:g}")
    reached = session.print_value("v(vdd)[length(v(vdd))-1]")
    if abs(reached - vdd) > 1e-6:
        raise SpiceError(f"supply sweep to {vdd:g} V stopped at {reached:g} V")
    return text


def solved_deck(deck, nodes):
    """A deck's text without its control block and end line, with wrnodev's lines as a nodeset."""
    kept, control = [], False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and word != ".end":
            kept.append(line)
    nodeset = [".nodeset " + line[len(".ic "):] for line in nodes.splitlines() if line.startswith(".ic ")]
    if not nodeset:
        raise SpiceError("no node voltages to set")
    return "\n".join(kept + nodeset + [".end"]) + "\n"


def solve(deck, folder, env=None):
    """The deck's supply swept up to its own level, and a copy of it with the last point as nodeset."""
    deck, folder = Path(deck), Path(folder)
    nodes = folder / f"{deck.stem}.ic"
    with Session(deck, cwd=folder, log=folder / f"{deck.stem}.solve.log", env=env) as session:
        sweep(session, session.print_value("@vsupply[dc]"))
        session.command(f"wrnodev {nodes.name}")
    solved = folder / f"{deck.stem}.solved.sp"
    solved.write_text(solved_deck(deck.read_text(), nodes.read_text()))
    return solved
