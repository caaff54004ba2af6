"""Production offset trim of one channel, held in one ngspice process.

The deck is the channel in its bench fixture (benches/fixture.spice). Temperature, LO state
and trim pins are changed with alter and option temp, never with reset, so the part keeps its
mismatch draw from the first reading to the last. Each reading is the last point of a sweep of
the supply up to the reading's own (dufel/nodeset.py). The first code's reading is taken again
at the end as a check.
"""

import re
from dataclasses import dataclass

from . import nodeset
from .ngspice import SpiceError
from .search import BITS, TrimError, search

TRIM_VDD = 3.3
TRIM_TEMP = 27.0
EXTREMES = ((3.0, -40.0), (3.0, 105.0), (3.6, -40.0), (3.6, 105.0))

# LO held at +300 mV and then -300 mV differential (600 mVpp from 100 ohm)
LO_STATIC = 0.3

# Two readings of one code on one part agree far better than this; a larger
# difference means the mismatch draw or the operating point moved.
REPEAT_TOLERANCE = 20e-6

LAST = "v(bbp)[length(v(bbp))-1]-v(bbn)[length(v(bbn))-1]"


@dataclass
class Held:
    vdd: float
    temp: float
    offset: float


@dataclass
class Report:
    code: int
    pretrim: float
    trimmed: float
    limit: str
    held: list

    def residual(self):
        return max(abs(point.offset) for point in self.held)


class Channel:
    """Bench sources of one channel under trim: vsupply, vlo and the trim pins' etrim0..4."""

    def __init__(self, session):
        self.session = session
        self.vdd = None
        self.temp = None
        self.code = None

    def condition(self, vdd, temp):
        self.session.command(f"option temp={temp}")
        self.vdd, self.temp = vdd, temp

    def set_code(self, code):
        if not 0 <= code < 1 << BITS:
            raise TrimError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
        for bit in range(BITS):
            self.session.command(f"alter etrim{bit} gain={code >> bit & 1}")
        self.code = code

    def operating_point(self):
        """Solve the point by a sweep of the supply up to it; returns the expression that reads
        the output offset at the sweep's last point."""
        text = nodeset.sweep(self.session, self.vdd)
        temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if temps != {self.temp}:
            raise SpiceError(f"the operating point ran at {sorted(temps)} C, not {self.temp} C")
        return LAST

    def read(self, code):
        """Output offset V(BBP) - V(BBN), averaged over the two static LO states."""
        self.set_code(code)
        total = 0.0
        for state in (LO_STATIC, -LO_STATIC):
            self.session.command(f"alter vlo dc={state}")
            total += self.session.print_value(self.operating_point())
        return total / 2


def trim(session, holds=EXTREMES):
    """Trim at 27 C and 3.3 V, then read the held code at each (vdd, temp) of holds."""
    channel = Channel(session)
    channel.condition(TRIM_VDD, TRIM_TEMP)
    found = search(channel.read)

    held = [Held(TRIM_VDD, TRIM_TEMP, found.verify)]
    for vdd, temp in dict.fromkeys(holds):
        if (vdd, temp) != (TRIM_VDD, TRIM_TEMP):
            channel.condition(vdd, temp)
            held.append(Held(vdd, temp, channel.read(found.code)))

    channel.condition(TRIM_VDD, TRIM_TEMP)
    again = channel.read(found.code)
    if abs(again - found.verify) > REPEAT_TOLERANCE:
        raise TrimError(
            f"code {found.code} read {found.verify * 1e3:.4f} mV and then {again * 1e3:.4f} mV on the same part")
    return Report(found.code, found.pretrim, found.verify, found.limit, held)


def print_report(report, out=print):
    out(f"code = {report.code}")
    out(f"* code {report.code:05b}")
    out(f"pretrim_mv = {abs(report.pretrim) * 1e3:.4f}")
    out(f"pretrim_signed_mv = {report.pretrim * 1e3:.4f}")
    for point in report.held:
        out(f"* held at {point.vdd:g} V, {point.temp:g} C: {point.offset * 1e3:+.4f} mV")
    out(f"residual_mv = {report.residual() * 1e3:.4f}")
    if report.limit:
        out(f"* {report.limit}")
