"""Tests of the code-step bench of the trim divider"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import divider_steps  # noqa: E402
from divider_steps import read_tail, steps  # noqa: E402

UNIT = 2.5e-12


def climb(rises, start=25 * UNIT):
    tail = [start]
    for rise in rises:
        tail.append(tail[-1] + rise * UNIT)
    return tail


def test_known_answer_of_25_units():
    print("divider_steps: 25 units at code 0 and 31 equal steps")
    tail = read_tail(CASES / "divider_steps_25.txt")
    assert tail[0] == pytest.approx(25 * UNIT) and tail[-1] == pytest.approx(56 * UNIT)
    fixed, least, code = steps(tail)
    assert fixed == pytest.approx(25)
    assert least == pytest.approx(100)


@pytest.mark.parametrize("early, late, code", [(0.4, 0.6, 3), (0.6, 0.4, 27)])
def test_least_step_in_either_order(early, late, code):
    rises = [1.0] * 31
    rises[3], rises[27] = early, late
    mean = sum(rises) / 31
    fixed, least, found = steps(climb(rises))
    assert found == code
    assert least == pytest.approx(100 * 0.4 / mean)
    assert fixed == pytest.approx(25 / mean)


def test_step_that_falls_is_negative():
    # a divider that is not monotonic gives a figure below zero, which its row fails
    rises = [1.0] * 31
    rises[15] = -0.5
    fixed, least, code = steps(climb(rises))
    assert code == 15 and least < 0


@pytest.mark.parametrize("tail, message", [
    ([0.0] + [UNIT] * 31, "no current out of ITAIL"),
    (climb([-1.0] * 31, start=60 * UNIT), "does not rise"),
    (climb([1.0] * 30), "31 codes"),
])
def test_unusable_tail_fails(tail, message):
    with pytest.raises(ValueError, match=message):
        steps(tail)


def test_garbled_short_missing_or_misordered_file_fails(tmp_path):
    print("divider_steps: bad tail files")
    with pytest.raises(ValueError, match="expected 2 numbers"):
        read_tail(CASES / "divider_steps_garbled.txt")
    with pytest.raises(OSError):
        read_tail(CASES / "divider_steps_no_such_file.txt")
    lines = (CASES / "divider_steps_25.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(ValueError, match="at least 32"):
        read_tail(short)
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join([lines[1], lines[0]] + lines[2:]) + "\n")
    with pytest.raises(ValueError, match="not 0.5"):
        read_tail(swapped)


def test_deck_on_a_stub_reads_25_units(tmp_path):
    # the stub weighs T0 to T4 by 1 to 16 and scales with IUNIT, so a wrong bit, port or source shows
    print("divider_steps: bench deck on a stub of 25 + code units")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.2\n")
    tail = read_tail(divider_steps.simulate(tmp_path, header, CASES / "divider_steps_stub.sp"))
    assert tail[0] == pytest.approx(25 * UNIT, rel=1e-3)
    fixed, least, code = steps(tail)
    assert fixed == pytest.approx(25, rel=1e-4)
    assert least == pytest.approx(100, rel=1e-4)
