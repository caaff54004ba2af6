from pathlib import Path

import pytest

from dufel import production
from dufel.ngspice import SpiceError, trouble, value
from dufel.search import TrimError
from fake_spice import FakeSpice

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


class FakeChannel(FakeSpice):
    """Offset against code, LO state, supply and temperature, with a drift that may start late."""

    def __init__(self, base_mv=3.1, lsb_mv=0.625, lo_mv=4.0, drift=None, drift_after=None, **kwargs):
        drift = drift or (lambda vdd, temp: 0.0)

        def offset_mv(vdd, temp, code, lo):
            moved = 1.0 if drift_after and len(self.sweeps) > drift_after else 0.0
            return base_mv + (code - 16) * lsb_mv + lo * lo_mv + drift(vdd, temp) + moved

        super().__init__(offset_mv, **kwargs)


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
    fake = FakeChannel(base_mv=-2.2)
    report = production.trim(fake, ((3.0, -40.0),))
    assert report.code == 20
    assert fake.sweeps[0] == (2.5, 3.3, 0.05, 27.0)
    assert (2.5, 3.0, 0.05, -40.0) in fake.sweeps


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


def test_every_reading_sweeps_the_supply_up_to_its_point():
    fake = FakeChannel(base_mv=3.1)
    production.trim(fake)
    assert {sweep[:3] for sweep in fake.sweeps} == {(2.5, 3.3, 0.05), (2.5, 3.0, 0.05), (2.5, 3.6, 0.05)}
    assert {(sweep[1], sweep[3]) for sweep in fake.sweeps} >= set(production.EXTREMES)


def test_homotopy_warnings_inside_a_sweep_are_no_failure():
    fake = FakeChannel(base_mv=3.1, sweep_text="Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")
    assert production.trim(fake).code == 11


def test_a_sweep_with_a_transient_operating_point_fails():
    fake = FakeChannel(base_mv=3.1, sweep_text="Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(SpiceError, match="Transient op"):
        production.trim(fake)


def test_a_supply_sweep_that_stops_short_fails():
    class Short(FakeChannel):
        def reach(self, start, stop, step):
            return stop - 0.4 if stop == 3.6 else stop

    with pytest.raises(SpiceError, match="stopped at 3.2 V"):
        production.trim(Short(base_mv=3.1))
