import re
from pathlib import Path

import pytest

from dufel import production
from dufel.ngspice import SpiceError, trouble, value
from dufel.search import TrimError

CASES = Path(__file__).parent / "cases"


def test_value_reads_a_number():
    assert value((CASES / "print_good.txt").read_text(), "probe") == pytest.approx(-1.23456789e-4)


@pytest.mark.parametrize("name", ["print_garbled.txt", "print_missing.txt", "print_twice.txt"])
def test_value_refuses_bad_output(name):
    with pytest.raises(SpiceError):
        value((CASES / name).read_text(), "probe")


def test_trouble_finds_a_failed_operating_point():
    text = "Warning: singular matrix\nError: The operating point could not be simulated successfully.\n"
    assert trouble(text)
    assert trouble("Transient op started\nTransient op finished successfully\n")
    assert not trouble("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n")


class FakeChannel:
    """Stands in for ngspice: offset against code, LO state, supply and temperature."""

    def __init__(self, base_mv=3.1, lsb_mv=0.625, lo_mv=4.0, drift=None, temp_shown=None, drift_after=None):
        self.sources = {"vsupply": 3.3, "vlo": 0.3, **{f"vtrim{bit}": 0.0 for bit in range(5)}}
        self.temp = 27.0
        self.base_mv, self.lsb_mv, self.lo_mv = base_mv, lsb_mv, lo_mv
        self.drift = drift or (lambda vdd, temp: 0.0)
        self.temp_shown = temp_shown
        self.drift_after = drift_after
        self.ops = 0
        self.result = None

    def code(self):
        vdd = self.sources["vsupply"]
        bits = []
        for bit in range(5):
            level = self.sources[f"vtrim{bit}"]
            assert level in (0, vdd), f"trim pin {bit} at {level} V with VDD {vdd} V"
            bits.append(level == vdd)
        return sum(on << bit for bit, on in enumerate(bits))

    def command(self, line, check=True):
        if match := re.fullmatch(r"alter (\w+) dc=(\S+)", line):
            self.sources[match[1]] = float(match[2])
            return ""
        if match := re.fullmatch(r"option temp=(\S+)", line):
            self.temp = float(match[1])
            return ""
        if line == "op":
            self.ops += 1
            lo = 1 if self.sources["vlo"] > 0 else -1
            moved = 1.0 if self.drift_after and self.ops > self.drift_after else 0.0
            offset_mv = (self.base_mv + (self.code() - 16) * self.lsb_mv + lo * self.lo_mv
                         + self.drift(self.sources["vsupply"], self.temp) + moved)
            self.result = offset_mv * 1e-3
            shown = self.temp if self.temp_shown is None else self.temp_shown
            return f"Doing analysis at TEMP = {shown:f} and TNOM = 27.000000\n"
        raise AssertionError(f"unexpected command {line}")

    def print_value(self, expression):
        assert expression == "v(bbp)-v(bbn)"
        return self.result


def test_reading_averages_the_two_lo_states():
    channel = production.Channel(FakeChannel(base_mv=1.0, lo_mv=4.0))
    channel.condition(3.3, 27.0)
    assert channel.read(16) == pytest.approx(1.0e-3)
    assert channel.read(18) == pytest.approx(2.25e-3)


def test_trim_holds_the_code_and_reports_the_worst_extreme():
    drift = {(3.0, -40.0): 0.4, (3.0, 105.0): -0.9, (3.6, -40.0): 0.2, (3.6, 105.0): -0.6}
    fake = FakeChannel(base_mv=3.1, drift=lambda vdd, temp: drift.get((vdd, temp), 0.0))
    report = production.trim(fake)
    assert report.code == 11
    assert report.pretrim == pytest.approx(3.1e-3)
    assert report.trimmed == pytest.approx(-0.025e-3)
    assert report.residual() == pytest.approx(0.925e-3)
    assert len(report.held) == 5


def test_trim_trims_at_27_c_and_3v3_whatever_the_corner():
    temps = []
    fake = FakeChannel(base_mv=-2.2)
    original = fake.command

    def command(line, check=True):
        if line == "op":
            temps.append((fake.sources["vsupply"], fake.temp))
        return original(line, check)

    fake.command = command
    report = production.trim(fake, ((3.0, -40.0),))
    assert report.code == 20
    assert temps[0] == (3.3, 27.0)
    assert (3.0, -40.0) in temps


def test_a_part_that_changes_during_trim_fails():
    with pytest.raises(TrimError, match="same part"):
        production.trim(FakeChannel(drift_after=20))


def test_an_operating_point_at_the_wrong_temperature_fails():
    with pytest.raises(SpiceError, match="not 27"):
        production.trim(FakeChannel(temp_shown=105.0))


def test_code_outside_the_range_fails():
    channel = production.Channel(FakeChannel())
    channel.condition(3.3, 27.0)
    with pytest.raises(TrimError):
        channel.set_code(32)


class StubbornChannel(FakeChannel):
    """Its operating point fails until a given number of options have been changed."""

    def __init__(self, needed, **kwargs):
        super().__init__(**kwargs)
        self.needed = needed
        self.options = []

    def command(self, line, check=True):
        if line.startswith("option ") and not line.startswith("option temp="):
            self.options.append(line)
            return ""
        if line == "op" and self.ops == 3 and len(self.options) < self.needed:
            raise SpiceError("'op' failed: Warning: source stepping failed")
        return super().command(line, check)


def test_a_failed_operating_point_is_solved_again():
    fake = StubbornChannel(needed=1, base_mv=3.1)
    assert production.trim(fake).code == 11
    assert fake.options[:2] == ["option reltol=1e-5", "option reltol=1e-6"]


def test_an_operating_point_that_never_converges_fails():
    class Never(FakeChannel):
        def command(self, line, check=True):
            if line == "op" or line.startswith("dc vsupply "):
                raise SpiceError("'op' failed: Error: Transient op failed, timestep too small")
            return "" if line.startswith("option ") and "temp" not in line else super().command(line, check)

    with pytest.raises(SpiceError, match="no operating point"):
        production.trim(Never())


class Continued(FakeChannel):
    """Its operating point never converges at 3.6 V and 105 C, where a supply sweep reaches it."""

    def __init__(self, **kwargs):
        super().__init__(**kwargs)
        self.sweeps = []

    def command(self, line, check=True):
        if line.startswith("option ") and not line.startswith("option temp="):
            return ""
        if line == "op" and (self.sources["vsupply"], self.temp) == (3.6, 105.0):
            raise SpiceError("'op' failed: Error: Transient op failed, timestep too small")
        if match := re.fullmatch(r"dc vsupply (\S+) (\S+) (\S+)", line):
            start, stop, step = (float(field) for field in match.groups())
            self.sweeps.append((start, stop, step))
            self.points = round((stop - start) / step) + 1
            assert stop == self.sources["vsupply"]
            super().command("op")
            return ""
        return super().command(line, check)

    def print_value(self, expression):
        if expression == "length(v(bbp))":
            return self.points
        if expression == production.LAST:
            return self.result
        return super().print_value(expression)


def test_a_point_that_never_converges_is_reached_by_a_supply_sweep():
    drift = {(3.6, 105.0): -0.6}
    fake = Continued(base_mv=3.1, drift=lambda vdd, temp: drift.get((vdd, temp), 0.0))
    report = production.trim(fake)
    assert report.code == 11
    assert set(fake.sweeps) == {(3.0, 3.6, 0.01)}
    assert report.residual() == pytest.approx(0.625e-3)


def test_a_supply_sweep_that_stops_short_fails():
    class Short(Continued):
        def print_value(self, expression):
            return 40 if expression == "length(v(bbp))" else super().print_value(expression)

    with pytest.raises(SpiceError, match="stopped after 40 points"):
        production.trim(Short(base_mv=3.1))
