"""A stand-in for the ngspice session of the trim: bench sources, temperature and supply sweeps."""

import re

from dufel import production

REACHED = "v(vdd)[length(v(vdd))-1]"


class FakeSpice:
    """Output offset from offset_mv(vdd, temp, code, lo); each supply sweep is one reading."""

    def __init__(self, offset_mv, temp_shown=None, sweep_text=""):
        self.offset_mv = offset_mv
        self.sources = {"vsupply": 3.3, "vlo": 0.3, **{f"etrim{bit}": 0.0 for bit in range(5)}}
        self.temp = 27.0
        self.temp_shown = temp_shown
        self.sweep_text = sweep_text
        self.sweeps = []
        self.result = None
        self.reached = None

    def code(self):
        gains = [self.sources[f"etrim{bit}"] for bit in range(5)]
        assert set(gains) <= {0.0, 1.0}, f"trim pin gains {gains}"
        return sum(int(gain) << bit for bit, gain in enumerate(gains))

    def reach(self, start, stop, step):
        """Where the sweep ends; a subclass may stop it short."""
        return stop

    def command(self, line, check=True):
        if match := re.fullmatch(r"alter (\w+) (?:dc|gain)=(\S+)", line):
            self.sources[match[1]] = float(match[2])
            return ""
        if line == "option noopiter":
            return ""
        if match := re.fullmatch(r"option temp=(\S+)", line):
            self.temp = float(match[1])
            return ""
        if match := re.fullmatch(r"dc vsupply (\S+) (\S+) (\S+)", line):
            start, stop, step = (float(field) for field in match.groups())
            self.sweeps.append((start, stop, step, self.temp))
            self.reached = self.reach(start, stop, step)
            lo = 1 if self.sources["vlo"] > 0 else -1
            self.result = self.offset_mv(stop, self.temp, self.code(), lo) * 1e-3
            shown = self.temp if self.temp_shown is None else self.temp_shown
            return f"Doing analysis at TEMP = {shown:f} and TNOM = 27.000000\n{self.sweep_text}"
        raise AssertionError(f"unexpected command {line}")

    def print_value(self, expression):
        if expression == REACHED:
            return self.reached
        assert expression == production.LAST
        return self.result
