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


def typical(lsb=0.6e-3):
    return model.Parameters(
        r_load=900, c_load=4e-12, gm_steer=4.5e-4, i_limit=1e-3, r_in=2.8e5, r_fast=1.75e4, c_int=7.5e-12,
        a0=5e4, f_unity=1e7, ota_limit=2.0, vos=0.0,
        w0=lsb, w1=2 * lsb, w2=4 * lsb, w3=8 * lsb, w4=16 * lsb,
    )


def test_trim_weights_add_up_against_code_16():
    lsb = 0.6e-3
    found = typical(lsb)
    assert found.vtrim(16) == 0
    assert found.vtrim(17) == pytest.approx(lsb)
    assert found.vtrim(0) == pytest.approx(-16 * lsb)
    assert found.vtrim(31) == pytest.approx(15 * lsb)
    assert found.hp_corner() == pytest.approx(4.5e-4 * 900 / (2 * math.pi * 2.8e5 * 7.5e-12))


def test_fast_corner_follows_the_parallel_input_resistance():
    found = typical()
    assert found.input_resistance() == found.r_in
    assert found.input_resistance(fast=True) == pytest.approx(2.8e5 * 1.75e4 / (2.8e5 + 1.75e4))
    assert found.hp_corner(fast=True) / found.hp_corner() == pytest.approx(17)


def test_model_line_carries_r_fast():
    line = model.model_line(typical())
    assert " r_in=280000 r_fast=17500 " in line
    assert line.startswith(".model servo dufel_servo ")


def test_high_pass_finds_the_fast_corner_below_the_output_pole():
    scale = numpy.logspace(2, 8, 241)
    response = first_order(500e3, scale)
    assert model.high_pass(scale, response, mid_band=model.FAST_MID_BAND) == pytest.approx(500e3, rel=0.02)
    assert model.high_pass(scale, response) < 0.95 * 500e3


def test_transistor_decks_differ_only_in_fast(tmp_path):
    paths = model.decks(tmp_path, "header.spice", "cells.spice")
    normal = paths["transistors"].read_text().splitlines()
    fast = paths["transistors_fast"].read_text().splitlines()
    assert fast[:-1] == normal[:-1] + [".param fast=1"]
    assert fast[-1] == ".end"
    assert normal.index(f".include {model.ROOT}/benches/fixture.spice") < len(normal) - 1
    assert "vfast fast 0 dc 0" in paths["servo"].read_text()


def test_settled_time_of_a_decay():
    time = numpy.linspace(0, 20e-6, 2001)
    out = 0.1 * numpy.exp(-time / 1e-6) + 2e-3
    expected = 1e-6 * math.log(0.1 / model.SETTLE_BAND)
    assert model.settled(time, out) == pytest.approx(expected, abs=2 * (time[1] - time[0]))
    assert model.settled(time, numpy.full_like(time, 2e-3)) == 0.0


def test_a_run_still_moving_at_its_end_fails():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(SpiceError):
        model.settled(time, time / time[-1])
