"""Spread of the production trim over mismatched channels (make mismatch)."""

import math
import re
from dataclasses import dataclass

from .ngspice import NUMBER, SpiceError

FIGURES = ("code", "pretrim_signed_mv", "residual_mv")


@dataclass
class Part:
    sample: int
    code: int
    pretrim_mv: float
    residual_mv: float


@dataclass
class Spread:
    count: int
    pretrim_mean_mv: float
    pretrim_sigma_mv: float
    pretrim_worst_mv: float
    residual_worst_mv: float
    residual_worst_sample: int
    codes: tuple


def part(sample, text):
    """The trim bench's printed figures of one sample; a missing or garbled figure is an error."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise SpiceError(f"sample {sample}: expected one number for {name}, found {found!r}")
        values[name] = float(found[0])
    if values["residual_mv"] < 0 or not values["code"].is_integer():
        raise SpiceError(f"sample {sample}: unreadable trim figures {values!r}")
    return Part(sample, int(values["code"]), values["pretrim_signed_mv"], values["residual_mv"])


def spread(parts):
    if len(parts) < 2:
        raise SpiceError(f"a spread needs at least two parts, got {len(parts)}")
    pretrim = [item.pretrim_mv for item in parts]
    mean = sum(pretrim) / len(pretrim)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in pretrim) / (len(pretrim) - 1))
    worst = max(parts, key=lambda item: item.residual_mv)
    return Spread(len(parts), mean, sigma, max(abs(value) for value in pretrim),
                  worst.residual_mv, worst.sample, tuple(item.code for item in parts))
