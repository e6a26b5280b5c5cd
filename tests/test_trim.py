"""Tests of the trim search."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from trim import (MonotonicityError, TARGET_RATIO, TrimRangeError, first_order_ratio,  # noqa: E402
                  search_code)


def part(untrimmed_hz):
    """ratio(code) of a first-order part whose corner is untrimmed_hz at code 10."""
    def corner(code):
        return untrimmed_hz * (0.71 + 0.0285 * code) / (0.71 + 0.0285 * 10)

    def ratio(code):
        assert 0 <= code <= 31
        return first_order_ratio(corner(code))
    return ratio, corner


def brute_force(ratio):
    return max(code for code in range(32) if ratio(code) >= TARGET_RATIO)


def test_target_ratio_is_first_order_at_100_hz():
    assert TARGET_RATIO == pytest.approx(0.7106, abs=1e-4)
    assert first_order_ratio(100.0) == pytest.approx((1 / math.sqrt(2)) / (1000 / math.hypot(1000, 100)))


@pytest.mark.parametrize("untrimmed_hz", [64.0, 75.0, 99.5, 100.0, 118.0, 136.0])
def test_search_finds_code_just_below_100_hz(untrimmed_hz):
    ratio, corner = part(untrimmed_hz)
    code = search_code(ratio)
    print(f"untrimmed {untrimmed_hz} Hz: code {code}, corner {corner(code):.1f} Hz")
    assert code == brute_force(ratio)
    assert corner(code) <= 100.0 < corner(code + 1)


def test_known_answer():
    # 100 Hz at code 10 exactly: code 10 is kept, code 11 is above
    ratio, _ = part(100.0)
    assert search_code(ratio) == 10
    ratio, _ = part(90.0)
    assert search_code(ratio) == 13


def test_each_code_is_measured_once():
    ratio, _ = part(87.0)
    calls = []

    def counted(code):
        calls.append(code)
        return ratio(code)
    search_code(counted)
    print(f"codes measured: {calls}")
    assert len(calls) == len(set(calls))
    assert len(calls) <= 8


def test_rising_ratio_is_rejected():
    ratio, _ = part(100.0)
    with pytest.raises(MonotonicityError):
        search_code(lambda code: ratio(31 - code))


def test_flat_ratio_is_rejected():
    with pytest.raises(MonotonicityError):
        search_code(lambda code: 0.7)


@pytest.mark.parametrize("untrimmed_hz, end", [(160.0, 0), (55.0, 31)])
def test_target_out_of_range(untrimmed_hz, end):
    ratio, _ = part(untrimmed_hz)
    with pytest.raises(TrimRangeError) as error:
        search_code(ratio)
    print(f"untrimmed {untrimmed_hz} Hz: {error.value}")
    assert error.value.code == end


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -0.5])
def test_bad_ratio_fails(bad):
    with pytest.raises(ValueError):
        search_code(lambda code: bad)
