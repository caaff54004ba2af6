import pytest

from dufel.ngspice import SpiceError
from dufel.spread import Part, part, spread

GOOD = "* corner tt\ncode = 11\n* code 01011\npretrim_mv = 3.1000\npretrim_signed_mv = -3.1000\nresidual_mv = 0.4200\n"


def test_part_reads_the_printed_figures():
    assert part(7, GOOD) == Part(7, 11, -3.1, 0.42)


@pytest.mark.parametrize("text", [
    GOOD.replace("residual_mv = 0.4200\n", ""),
    GOOD.replace("0.4200", "0.42.00"),
    GOOD + "residual_mv = 0.5000\n",
    GOOD.replace("code = 11", "code = 11.5"),
    "trim failed: no operating point\n",
])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(SpiceError):
        part(3, text)


def test_spread_of_known_parts():
    parts = [Part(1, 10, 1.0, 0.2), Part(2, 20, -3.0, 0.9), Part(3, 16, 2.0, 0.5)]
    result = spread(parts)
    assert result.pretrim_mean_mv == pytest.approx(0.0)
    assert result.pretrim_sigma_mv == pytest.approx(2.6457513)
    assert result.pretrim_worst_mv == pytest.approx(3.0)
    assert (result.residual_worst_mv, result.residual_worst_sample) == (0.9, 2)


def test_worst_is_found_in_either_order():
    first, second = Part(1, 10, 1.0, 1.5), Part(2, 12, -1.0, 0.5)
    assert spread([first, second]).residual_worst_sample == 1
    assert spread([second, first]).residual_worst_sample == 1


def test_one_part_is_no_spread():
    with pytest.raises(SpiceError):
        spread([Part(1, 16, 0.0, 0.1)])
