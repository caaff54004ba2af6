from pathlib import Path

import pytest

from dufel import sweep
from dufel.search import MID_CODE, TrimError
from fake_spice import FakeSpice

CASES = Path(__file__).parent / "cases"


def line_mv(base_mv, lsb_mv, codes=sweep.CODES):
    return [(base_mv + (code - MID_CODE) * lsb_mv) * 1e-3 for code in codes]


class FakeSession(FakeSpice):
    """Offset against code whose step depends on temperature, as ngspice would print it."""

    def __init__(self, steps_mv, base_mv=-0.6, lo_mv=3.0, moved_after=None):
        def offset_mv(vdd, temp, code, lo):
            moved = 0.5 if moved_after and len(self.sweeps) > moved_after else 0.0
            return base_mv + (code - MID_CODE) * steps_mv[temp] + lo * lo_mv + moved

        super().__init__(offset_mv)


def test_a_straight_line_gives_its_step_and_offset():
    line = sweep.fit(sweep.CODES, line_mv(-0.6, 0.625))
    assert line.step == pytest.approx(0.625e-3, rel=1e-9)
    assert line.at_mid == pytest.approx(-0.6e-3, rel=1e-9)
    assert line.deviation < 1e-12


def test_a_doubled_step_or_a_swapped_sign_is_seen():
    assert sweep.fit(sweep.CODES, line_mv(-0.6, 1.25)).step == pytest.approx(1.25e-3, rel=1e-9)
    assert sweep.fit(sweep.CODES, line_mv(0.6, -0.625)).step == pytest.approx(-0.625e-3, rel=1e-9)
    assert sweep.fit(sweep.CODES, line_mv(0.6, 0.625)).at_mid == pytest.approx(0.6e-3, rel=1e-9)


def test_the_largest_deviation_is_the_worst_reading():
    readings = line_mv(0.2, 0.625)
    readings[3] += 0.1e-3
    readings[20] -= 0.05e-3
    line = sweep.fit(sweep.CODES, readings)
    assert line.step == pytest.approx(0.625e-3, rel=2e-3)
    assert line.deviation == pytest.approx(0.1e-3, rel=0.12)


@pytest.mark.parametrize("bad", [None, float("nan"), "0.61", float("inf")])
def test_a_missing_or_garbled_reading_fails(bad):
    readings = line_mv(0.0, 0.625)
    readings[7] = bad
    with pytest.raises(TrimError, match="code 7"):
        sweep.fit(sweep.CODES, readings)


def test_a_short_or_single_code_sweep_fails():
    with pytest.raises(ValueError):
        sweep.fit(sweep.CODES, line_mv(0.0, 0.625)[:-1])
    with pytest.raises(TrimError):
        sweep.fit([16, 16, 16], [0.0, 0.0, 0.0])


def test_measure_reads_every_code_at_each_temperature():
    steps = {-40.0: 0.60, 27.0: 0.625, 105.0: 0.65}
    table = sweep.measure(FakeSession(steps), 3.3)
    assert list(table) == [-40.0, 27.0, 105.0]
    for temp, step in steps.items():
        assert len(table[temp]) == 32
        assert table[temp][MID_CODE] == pytest.approx(-0.6e-3)
        assert sweep.fit(sweep.CODES, table[temp]).step == pytest.approx(step * 1e-3, rel=1e-9)


def test_a_part_that_changes_during_the_sweep_fails():
    steps = {-40.0: 0.60, 27.0: 0.625, 105.0: 0.65}
    with pytest.raises(TrimError, match="same part"):
        sweep.measure(FakeSession(steps, moved_after=150), 3.3)


def test_the_table_reads_back(tmp_path):
    table = {-40.0: line_mv(-0.6, 0.6), 27.0: line_mv(-0.6, 0.625), 105.0: line_mv(-0.6, 0.65)}
    path = tmp_path / "sweep.csv"
    sweep.write_table(path, table, "generated for a test")
    assert path.read_text().splitlines()[:2] == [
        "# generated for a test", "code,offset_mv_-40C,offset_mv_27C,offset_mv_105C"]
    again = sweep.read_table(path)
    assert list(again) == list(table)
    for temp in table:
        assert again[temp] == pytest.approx(table[temp], abs=1e-7)


@pytest.mark.parametrize("name", ["sweep_missing.csv", "sweep_garbled.csv", "sweep_short.csv", "sweep_header.csv"])
def test_a_bad_table_fails(name):
    with pytest.raises(TrimError):
        sweep.read_table(CASES / name)


def test_the_step_against_27_c():
    assert sweep.relative(0.63e-3, 0.6e-3) == pytest.approx(0.05)
    assert sweep.relative(0.57e-3, 0.6e-3) == pytest.approx(-0.05)
    with pytest.raises(TrimError):
        sweep.relative(0.6e-3, 0.0)
