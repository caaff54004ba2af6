import math
import tomllib
from pathlib import Path

import pytest

from dufel.search import MID_CODE, TrimError, search

CASES = tomllib.loads((Path(__file__).parent / "cases" / "trim_search.toml").read_text())["case"]


def straight(base_mv, lsb_mv):
    return lambda code: (base_mv + (code - MID_CODE) * lsb_mv) * 1e-3


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_search_ends_on_the_nearer_code(case):
    trim = search(straight(case["base_mv"], case["lsb_mv"]))
    assert trim.code == case["code"]
    assert trim.pretrim == pytest.approx(case["base_mv"] * 1e-3)
    assert trim.verify == pytest.approx(straight(case["base_mv"], case["lsb_mv"])(case["code"]))
    if "limit" in case:
        assert case["limit"] in trim.limit
    else:
        assert trim.limit == ""
        assert abs(trim.verify) <= case["lsb_mv"] / 2 * 1e-3 + 1e-12


def test_an_lsb_twice_as_large_ends_elsewhere():
    # a reader that doubled the step would land on another code
    assert search(straight(3.1, 1.25)).code != search(straight(3.1, 0.625)).code


def test_swapped_sign_ends_elsewhere():
    assert search(straight(3.1, 0.625)).code == 11
    assert search(straight(-3.1, 0.625)).code == 21


def test_verify_is_a_fresh_reading():
    calls = []

    def read(code):
        calls.append(code)
        return (code - 12) * 0.625e-3

    trim = search(read)
    assert trim.code == 12
    assert calls.count(12) >= 2


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "0.1", True])
def test_missing_reading_fails(bad):
    def read(code):
        return bad if code == 8 else (code - 10) * 0.625e-3

    with pytest.raises(TrimError, match="code 8"):
        search(read)


def test_reader_error_is_not_a_code():
    def read(code):
        raise RuntimeError("ngspice exited")

    with pytest.raises(RuntimeError):
        search(read)
