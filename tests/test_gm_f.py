"""Tests of the gm_f bench of the feedback transconductor"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gm_f  # noqa: E402
from gm_f import lowest, read_currents  # noqa: E402


def test_known_answer_behind_a_pole():
    # ngspice wrdata of 250 pS behind a 1 Hz pole, so the least is at 100 mHz
    print("gm_f: 250 pS behind a 1 Hz pole")
    rows = read_currents(CASES / "gm_f_250p_pole_1hz.txt")
    assert len(rows) == 5
    freq, amps = lowest(rows)
    assert freq == pytest.approx(0.1)
    assert amps == pytest.approx(250e-12 / 1.01 ** 0.5, rel=1e-6)


@pytest.mark.parametrize("rows", [
    [(1e-3, 251e-12 + 0j), (1e-1, 250e-12 + 0j)],
    [(1e-3, 250e-12 + 0j), (1e-1, 251e-12 + 0j)],
    [(1e-3, -251e-12 + 0j), (1e-1, 0 + 250e-12j)],
])
def test_least_magnitude_in_either_order(rows):
    assert lowest(rows)[1] == pytest.approx(250e-12)


def test_band_that_is_not_flat_fails():
    with pytest.raises(ValueError, match="not flat"):
        lowest([(1e-3, 250e-12 + 0j), (1e-1, 125e-12 + 0j)])
    with pytest.raises(ValueError, match="not flat"):
        lowest([(1e-3, 125e-12 + 0j), (1e-1, 250e-12 + 0j)])


def test_no_current_fails():
    with pytest.raises(ValueError, match="no current into OUT"):
        lowest([(1e-3, 0j)])
    with pytest.raises(ValueError, match="no current to judge"):
        lowest([])


def test_garbled_missing_or_empty_file_fails(tmp_path):
    print("gm_f: bad current files")
    with pytest.raises(ValueError, match="expected 3 numbers"):
        read_currents(CASES / "gm_f_garbled.txt")
    with pytest.raises(OSError):
        read_currents(CASES / "gm_f_no_such_file.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        read_currents(empty)


def test_deck_on_a_stub_reads_250_ps(tmp_path):
    # the stub's gm is its tail current over 0.35 V, so a wrong tail or port order shows
    print("gm_f: bench deck on a stub of 250 pS")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.2\n")
    rows = read_currents(gm_f.simulate(tmp_path, header, CASES / "gm_f_stub.sp"))
    assert lowest(rows)[1] == pytest.approx(250e-12, rel=1e-6)
