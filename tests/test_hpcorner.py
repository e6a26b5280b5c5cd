"""Tests of the high-pass corner extractor."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from hpcorner import ResponseError, highpass_corner, read_response  # noqa: E402

CASES = ROOT / "tests" / "cases"


def first_order(freq, corner, kind="high"):
    s = 2j * np.pi * freq
    wc = 2 * np.pi * corner
    h = s / (s + wc) if kind == "high" else wc / (s + wc)
    return np.abs(h)


def expected_corner(corner, midband=1e3):
    # -3 dB below |H(midband)| of s / (s + wc), solved exactly
    target = 10 ** (-0.3) * midband**2 / (midband**2 + corner**2)
    return corner * np.sqrt(target / (1 - target))


def sweep(points_per_decade=20, start=1.0, stop=1e5):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * points_per_decade)) + 1)


# known corner, both edge orders
@pytest.mark.parametrize("corner", [87.0, 52.0, 140.0])
def test_corner_ascending_and_descending(corner):
    freq = sweep()
    mag = 42.0 * first_order(freq, corner)
    up = highpass_corner(freq, mag)
    down = highpass_corner(freq[::-1], mag[::-1])
    print(f"corner {corner} Hz: ascending {up:.3f} Hz, descending {down:.3f} Hz")
    assert up == pytest.approx(expected_corner(corner), rel=0.002)
    assert down == up


def test_shuffled_order():
    freq = sweep()
    mag = first_order(freq, 87.0)
    order = np.random.default_rng(7).permutation(freq.size)
    assert highpass_corner(freq[order], mag[order]) == pytest.approx(expected_corner(87.0), rel=0.002)


def test_coarse_sweep_stays_close():
    freq = sweep(points_per_decade=5)
    assert highpass_corner(freq, first_order(freq, 87.0)) == pytest.approx(87.0, rel=0.03)


def test_factor_of_two_is_seen():
    freq = sweep()
    assert highpass_corner(freq, first_order(freq, 174.0)) > 1.9 * 87.0
    assert highpass_corner(freq, first_order(freq, 43.5)) < 87.0 / 1.9


def test_midband_reference_not_peak():
    # a low-frequency shelf above the corner must not move the reference away from 1 kHz
    freq = sweep()
    mag = first_order(freq, 87.0) * (1 + 0.5 * first_order(freq, 20e3))
    reference = np.interp(3.0, np.log10(freq), 20 * np.log10(mag))
    corner = highpass_corner(freq, mag)
    at_corner = np.interp(np.log10(corner), np.log10(freq), 20 * np.log10(mag))
    assert at_corner - reference == pytest.approx(-3.0, abs=0.02)


# wrong kinds of response
def test_low_pass_is_rejected():
    freq = sweep()
    for corner in (87.0, 5e3):
        with pytest.raises(ResponseError, match="never falls"):
            highpass_corner(freq, first_order(freq, corner, kind="low"))


def test_sweep_that_stops_above_the_corner_fails():
    freq = sweep(start=200.0)
    with pytest.raises(ResponseError, match="never falls"):
        highpass_corner(freq, first_order(freq, 87.0))


def test_midband_outside_sweep_fails():
    freq = sweep(start=1.0, stop=500.0)
    with pytest.raises(ResponseError, match="outside the sweep"):
        highpass_corner(freq, first_order(freq, 87.0))


# garbled or missing input
@pytest.mark.parametrize("freq, mag, message", [
    ([10, 100, 1000], [0.1, 0.7, 1.0], "at least"),
    ([], [], "at least"),
    ([10, 100, 1000, 1e4], [0.1, 0.7, 1.0], "magnitudes"),
    ([10, 100, np.nan, 1e4], [0.1, 0.7, 1.0, 1.0], "NaN"),
    ([10, 100, 1000, 1e4], [0.1, 0.7, -1.0, 1.0], "positive"),
    ([10, 0, 1000, 1e4], [0.1, 0.7, 1.0, 1.0], "positive"),
    ([10, 100, 100, 1e4], [0.1, 0.7, 0.7, 1.0], "repeat"),
    (["10", "x", "1000", "1e4"], [0.1, 0.7, 1.0, 1.0], "not numeric"),
])
def test_bad_arrays_fail(freq, mag, message):
    with pytest.raises(ResponseError, match=message):
        highpass_corner(freq, mag)


# files and command line
def test_case_file_reads_87_hz():
    freq, mag = read_response(CASES / "hp_first_order_87hz.txt")
    assert freq[0] > freq[-1]
    assert highpass_corner(freq, mag) == pytest.approx(87.0, rel=0.01)


def test_garbled_file_fails():
    with pytest.raises(ResponseError, match="not a number"):
        read_response(CASES / "hp_garbled.txt")


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "hpcorner.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_cli_prints_corner():
    result = run_cli(CASES / "hp_first_order_87hz.txt")
    print(result.stdout.strip())
    assert result.returncode == 0
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(87.0, rel=0.01)


def test_cli_db_column(tmp_path):
    freq = sweep()
    path = tmp_path / "db.txt"
    np.savetxt(path, np.column_stack([freq, 20 * np.log10(first_order(freq, 87.0))]))
    result = run_cli(path, "--db")
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == pytest.approx(expected_corner(87.0), rel=0.002)


@pytest.mark.parametrize("name", ["hp_garbled.txt", "missing.txt"])
def test_cli_fails_on_bad_file(name, tmp_path):
    path = CASES / name if name != "missing.txt" else tmp_path / name
    result = run_cli(path)
    assert result.returncode != 0
    assert "hpcorner:" in result.stderr
    assert "fc_hz" not in result.stdout


def test_cli_fails_on_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing here\n")
    result = run_cli(path)
    assert result.returncode != 0
