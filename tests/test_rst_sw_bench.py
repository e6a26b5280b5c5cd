"""Tests of the VQ release-step bench of the reset switch"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import rst_sw_bench  # noqa: E402
from rst_sw_bench import HOLD_SECONDS, STEP_SECONDS, figures, read_levels  # noqa: E402


def stub_header(folder):
    header = folder / "header.spice"
    header.write_text("* no models\n.param vdd=1.2\n")
    return header


def test_deck_on_a_stub_reads_its_step_and_drift(tmp_path):
    # RST and RST_B swapped, X or OUTP off 0.35 V, or IUNIT off 80 pA change both figures
    print("rst_sw_bench: bench deck on a stub 0.55 mV above VDD at 130 us and 1.24 mV at 199 us")
    path = rst_sw_bench.simulate(tmp_path, stub_header(tmp_path), CASES / "rst_sw_stub.sp")
    step, hold = figures(read_levels(path))
    assert step == pytest.approx(0.55, rel=1e-3)
    assert hold == pytest.approx(1.24, rel=1e-3)


def test_figures_keep_their_sign():
    levels = {STEP_SECONDS: (-0.4e-3, 1.2), HOLD_SECONDS: (0.1e-3, 1.2)}
    step, hold = figures(levels)
    assert step == pytest.approx(-0.4)
    assert hold == pytest.approx(0.1)


def test_no_supply_fails():
    with pytest.raises(ValueError, match="no supply at 199 us"):
        figures({STEP_SECONDS: (0.0, 1.2), HOLD_SECONDS: (0.0, 0.0)})


def test_garbled_missing_or_misplaced_file_fails(tmp_path):
    print("rst_sw_bench: bad level files")
    with pytest.raises(ValueError, match="expected 3 numbers"):
        read_levels(CASES / "rst_sw_garbled.txt")
    with pytest.raises(OSError):
        read_levels(CASES / "rst_sw_no_such_file.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        read_levels(empty)
    single = tmp_path / "single.txt"
    single.write_text(" 1.3e-04 3.4e-04 1.2\n")
    with pytest.raises(ValueError, match="2 probe times"):
        read_levels(single)
    early = tmp_path / "early.txt"
    early.write_text(" 1.0e-04 3.4e-04 1.2\n 1.99e-04 3.4e-04 1.2\n")
    with pytest.raises(ValueError, match="not 0.00013 s"):
        read_levels(early)
