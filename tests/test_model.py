import math

import numpy
import pytest

from dufel import model
from dufel.ngspice import SpiceError


def first_order(corner, frequencies):
    """High-pass response in dB of a loop whose corner is at corner, with a pole at 50 MHz."""
    s = 1j * frequencies
    response = (s / (s + corner)) / (1 + s / 50e6)
    return 20 * numpy.log10(numpy.abs(response))


def test_high_pass_finds_a_known_corner():
    scale = numpy.logspace(2, 8, 241)
    assert model.high_pass(scale, first_order(30e3, scale)) == pytest.approx(30e3, rel=0.01)


def test_high_pass_without_a_corner_fails():
    scale = numpy.logspace(2, 8, 241)
    with pytest.raises(SpiceError):
        model.high_pass(scale, numpy.zeros_like(scale))


def test_reading_outside_the_sweep_fails():
    scale = numpy.logspace(4, 8, 41)
    with pytest.raises(SpiceError):
        model.at(1e3, scale, numpy.zeros_like(scale))


def test_wrdata_with_missing_columns_fails(tmp_path):
    (tmp_path / "two.txt").write_text("1 2\n3 4\n")
    assert len(model.columns(tmp_path / "two.txt", 1)) == 2
    with pytest.raises(SpiceError):
        model.columns(tmp_path / "two.txt", 2)
    with pytest.raises(SpiceError):
        model.columns(tmp_path / "absent.txt", 1)


def test_trim_weights_add_up_against_code_16():
    lsb = 0.6e-3
    found = model.Parameters(
        r_load=900, c_load=4e-12, gm_steer=4.5e-4, i_limit=1e-3, r_in=2.8e5, c_int=7.5e-12,
        a0=5e4, f_unity=1e7, ota_limit=2.0, vos=0.0,
        w0=lsb, w1=2 * lsb, w2=4 * lsb, w3=8 * lsb, w4=16 * lsb,
    )
    assert found.vtrim(16) == 0
    assert found.vtrim(17) == pytest.approx(lsb)
    assert found.vtrim(0) == pytest.approx(-16 * lsb)
    assert found.vtrim(31) == pytest.approx(15 * lsb)
    assert found.hp_corner() == pytest.approx(4.5e-4 * 900 / (2 * math.pi * 2.8e5 * 7.5e-12))
