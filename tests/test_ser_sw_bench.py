"""Tests of the on-resistance and held-leakage bench of the series switch"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import ser_sw_bench  # noqa: E402
from ser_sw_bench import figures, read_currents  # noqa: E402


def stub_header(folder):
    header = folder / "header.spice"
    header.write_text("* no models\n.param vdd=1.2\n")
    return header


def test_deck_on_a_stub_reads_1500_ohm_and_10_pa(tmp_path):
    # SER and SER_B or IN and TOP swapped in the deck leave the stub without current, or with it reversed
    print("ser_sw_bench: bench deck on a stub of 1.5 kOhm and 10 pA")
    path = ser_sw_bench.simulate(tmp_path, stub_header(tmp_path), CASES / "ser_sw_stub.sp")
    ron, leak, from_in = figures(*read_currents(path))
    assert ron == pytest.approx(1500, rel=1e-3)
    assert leak == pytest.approx(10, rel=1e-3)
    assert from_in == pytest.approx(0, abs=1e-3)


def test_figures_of_known_currents():
    ron, leak, from_in = figures(-1e-5, -2e-12, 5e-12)
    assert ron == pytest.approx(1000)
    assert leak == pytest.approx(5)
    assert from_in == pytest.approx(2)


def test_leakage_is_a_magnitude():
    assert figures(-1e-5, 0, -5e-12)[1] == pytest.approx(5)


@pytest.mark.parametrize("on_in", [0.0, 1e-5])
def test_no_current_from_in_fails(on_in):
    with pytest.raises(ValueError, match="no current from IN to TOP"):
        figures(on_in, 0, 0)


def test_garbled_missing_or_long_file_fails(tmp_path):
    print("ser_sw_bench: bad current files")
    with pytest.raises(ValueError, match="expected 4 numbers"):
        read_currents(CASES / "ser_sw_garbled.txt")
    with pytest.raises(OSError):
        read_currents(CASES / "ser_sw_no_such_file.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        read_currents(empty)
    twice = tmp_path / "twice.txt"
    twice.write_text(" 0.345 -1e-5 0 -1e-12\n 0.345 -1e-5 0 -1e-12\n")
    with pytest.raises(ValueError, match="one operating point"):
        read_currents(twice)
