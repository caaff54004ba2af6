"""Binary search of the 5-bit offset trim code.

The channel's output offset rises with the code, by about one LSB (0.625 mV)
a step, and code 16 (10000) applies no correction. The search decides each
bit from the MSB on the sign of the reading, which leaves it on the last code
at or below zero. It then also reads the neighbouring code across the sign
change and keeps whichever of the two readings is smaller, because the sign
alone can leave it up to a whole LSB from zero. A fresh verify reading of the
kept code follows.
"""

import math
from dataclasses import dataclass, field

BITS = 5
MID_CODE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1


class TrimError(RuntimeError):
    """A reading was missing or unusable, so no code can be trusted."""


@dataclass
class Trim:
    code: int
    pretrim: float
    verify: float
    limit: str = ""
    readings: dict = field(default_factory=dict)

    def binary(self):
        return format(self.code, f"0{BITS}b")


def checked(code, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"code {code}: no usable offset reading ({value!r})")
    return float(value)


def search(read):
    """Trim with read(code) -> output offset in volts; returns a Trim."""
    readings = {}

    def reading(code):
        if code not in readings:
            readings[code] = checked(code, read(code))
        return readings[code]

    pretrim = reading(MID_CODE)

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if reading(trial) <= 0:
            code = trial

    # nearer of the two codes around zero
    limit = ""
    if code == 0 and reading(0) > 0:
        limit = "every code reads above zero, so the search stopped at code 0"
    elif code == TOP_CODE:
        limit = "every code reads at or below zero, so the search stopped at code 31"
    elif abs(reading(code + 1)) < abs(reading(code)):
        code += 1

    verify = checked(code, read(code))
    return Trim(code, pretrim, verify, limit, readings)
