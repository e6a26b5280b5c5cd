"""Tests of the C1/CF measurement of the capacitor array."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import cap_ratio  # noqa: E402
from cap_ratio import farads, ratios, read_currents, worst  # noqa: E402


def test_known_answer_from_ngspice_files():
    # ngspice wrdata of 1 V across 20 pF and across 400 fF, from 100 Hz to 10 kHz
    from_top = read_currents(CASES / "cap_ratio_20p_from_top.txt")
    from_outp = read_currents(CASES / "cap_ratio_400f_from_outp.txt")
    assert len(from_top) == 5
    freq, ratio = worst(ratios(from_top, from_outp))
    assert ratio == pytest.approx(50.0, rel=1e-6)
    assert farads(from_top) == pytest.approx(20e-12, rel=1e-6)
    assert farads(from_outp) == pytest.approx(400e-15, rel=1e-6)


def test_ratio_is_top_over_outp():
    assert ratios([(1e3, 2j)], [(1e3, 0.04j)]) == [(1e3, pytest.approx(50.0))]
    assert ratios([(1e3, 1j)], [(1e3, 0.04j)]) == [(1e3, pytest.approx(25.0))]


@pytest.mark.parametrize("found, expected", [
    ([(100.0, 49.8), (1e3, 50.1)], 49.8),
    ([(100.0, 50.1), (1e3, 49.8)], 49.8),
    ([(100.0, 50.3), (1e3, 49.9)], 50.3),
    ([(100.0, 49.9), (1e3, 50.3)], 50.3),
])
def test_worst_is_farthest_from_50_in_either_order(found, expected):
    assert worst(found)[1] == expected


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="expected 3 numbers"):
        read_currents(CASES / "cap_ratio_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_currents(CASES / "cap_ratio_no_such_file.txt")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        read_currents(empty)


def test_unlike_frequencies_or_no_current_fail():
    with pytest.raises(ValueError, match="different frequencies"):
        ratios([(100.0, 1j), (1e3, 1j)], [(100.0, 1j)])
    with pytest.raises(ValueError, match="no current"):
        ratios([(100.0, 1j)], [(100.0, 0j)])
    with pytest.raises(ValueError, match="no ratio"):
        worst([])


def test_run_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="run this through signoff"):
        cap_ratio.main()


def test_failed_simulation_fails(tmp_path):
    # no cap_array subcircuit: ngspice must not pass for a measurement
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        cap_ratio.simulate(tmp_path, header, tmp_path / "no_such_netlist.spice")
