"""Output offset against trim code over temperature, on one mismatched channel."""

import csv
import math
from dataclasses import dataclass

from .production import REPEAT_TOLERANCE, Channel
from .search import BITS, MID_CODE, TrimError, checked

TEMPS = (-40.0, 27.0, 105.0)
CODES = tuple(range(1 << BITS))


@dataclass
class Line:
    step: float
    at_mid: float
    deviation: float


def fit(codes, offsets):
    """Least-squares straight line of offset against code, in the units of offsets."""
    codes = list(codes)
    values = [checked(code, value) for code, value in zip(codes, offsets, strict=True)]
    if len(set(codes)) < 3:
        raise TrimError(f"a line needs at least three codes, got {sorted(set(codes))}")

    mean_code = sum(codes) / len(codes)
    mean_value = sum(values) / len(values)
    spread = sum((code - mean_code) ** 2 for code in codes)
    step = sum((code - mean_code) * (value - mean_value) for code, value in zip(codes, values)) / spread
    at_mid = mean_value + step * (MID_CODE - mean_code)
    deviation = max(abs(value - at_mid - step * (code - MID_CODE)) for code, value in zip(codes, values))
    return Line(step, at_mid, deviation)


def measure(session, vdd, temps=TEMPS, codes=CODES):
    """Read every code at each temperature; returns {temp: [offset in volts, ...]}."""
    channel = Channel(session)
    table = {}
    for temp in temps:
        channel.condition(vdd, temp)
        table[temp] = [checked(code, channel.read(code)) for code in codes]

    # The first reading again, since a moved draw or operating point would make the whole table worthless.
    channel.condition(vdd, temps[0])
    again = channel.read(codes[0])
    first = table[temps[0]][0]
    if abs(again - first) > REPEAT_TOLERANCE:
        raise TrimError(
            f"code {codes[0]} at {temps[0]:g} C read {first * 1e3:.4f} mV and then {again * 1e3:.4f} mV on the same part")
    return table


def column(temp):
    return f"offset_mv_{temp:g}C"


def write_table(path, table, banner):
    """CSV of code and offset in mV at each temperature, after one comment line."""
    temps = list(table)
    codes = range(len(table[temps[0]]))
    with open(path, "w", newline="") as out:
        out.write(f"# {banner}\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["code", *(column(temp) for temp in temps)])
        for code in codes:
            writer.writerow([code, *(f"{table[temp][code] * 1e3:.4f}" for temp in temps)])


def read_table(path):
    """The CSV that write_table wrote, as {temp: [offset in volts, ...]}."""
    with open(path, newline="") as source:
        lines = [line for line in source if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows:
        raise TrimError(f"{path} holds no table")
    header, body = rows[0], rows[1:]
    temps = []
    for name in header[1:]:
        if not (name.startswith("offset_mv_") and name.endswith("C")):
            raise TrimError(f"{path}: column {name!r} is not an offset at a temperature")
        temps.append(float(name[len("offset_mv_"):-1]))
    if header[:1] != ["code"] or not temps:
        raise TrimError(f"{path}: header {header} should be code and one offset column a temperature")

    table = {temp: [] for temp in temps}
    for number, row in enumerate(body):
        if len(row) != len(header):
            raise TrimError(f"{path}: row {number} has {len(row)} fields, not {len(header)}")
        if row[0] != str(number):
            raise TrimError(f"{path}: row {number} is code {row[0]!r}")
        for temp, text in zip(temps, row[1:]):
            try:
                value = float(text)
            except ValueError:
                raise TrimError(f"{path}: code {number} at {temp:g} C reads {text!r}") from None
            table[temp].append(checked(number, value) * 1e-3)
    if len(body) != len(CODES):
        raise TrimError(f"{path} holds {len(body)} codes, not {len(CODES)}")
    return table


def label_axes(axes, title):
    """Axes of an offset-against-code plot: zero and code 16 marked, labels, grid and legend."""
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.axvline(MID_CODE, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output offset (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)


def relative(step, reference):
    if not reference or not math.isfinite(reference):
        raise TrimError(f"no usable reference step ({reference!r})")
    return step / reference - 1
