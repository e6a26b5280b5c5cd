"""Tests of the open-loop gain bench of the preamplifier OTA"""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import ota_gain  # noqa: E402
from ota_gain import gain_db, output_level, read_gain  # noqa: E402


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_known_answer_behind_a_pole():
    # ngspice wrdata of 100 dB behind a 10 Hz pole, so 1 MHz of gain-bandwidth and 60.00 dB at 1 kHz
    print("ota_gain: 100 dB behind a 10 Hz pole")
    found = read_gain(CASES / "ota_gain_100db_pole_10hz.txt")
    assert len(found) == 5
    decibels, degrees = gain_db(found)
    assert decibels == pytest.approx(20 * math.log10(1e5 / math.hypot(1, 100)), abs=1e-4)
    assert degrees == pytest.approx(180 - math.degrees(math.atan(100)), abs=0.01)


def test_gain_is_out_over_inm(tmp_path):
    # 500 mV on INM and -1 V on OUT is 6.02 dB, not 0 dB
    rows = [(1e3, -1.0, 0.0, 1e3, 0.5, 0.0)]
    assert gain_db(read_gain(write_rows(tmp_path / "half.txt", rows)))[0] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_point_nearest_1khz_in_either_order(order):
    found = [(900.0, -2000 + 0j), (1000.0, 1000j), (1100.0, -500 + 0j)][::order]
    assert gain_db(found)[0] == pytest.approx(60.0)


def test_gain_that_does_not_invert_fails():
    # a bias of the wrong sign or swapped inputs turn the phase round, not the magnitude
    with pytest.raises(ValueError, match="not inverted"):
        gain_db([(1e3, 1000 + 0j)])
    with pytest.raises(ValueError, match="not inverted"):
        gain_db([(1e3, -1000j)])


def test_no_point_near_1khz_fails():
    with pytest.raises(ValueError, match="no point near"):
        gain_db([(100.0, -1e4 + 0j), (1e4, -1e2 + 0j)])
    with pytest.raises(ValueError, match="no gain"):
        gain_db([])


def test_no_output_or_no_drive_fails(tmp_path):
    with pytest.raises(ValueError, match="no output"):
        gain_db([(1e3, 0j)])
    with pytest.raises(ValueError, match="no signal on INM"):
        read_gain(write_rows(tmp_path / "dead.txt", [(1e3, 1.0, 0.0, 1e3, 0.0, 0.0)]))


def test_garbled_missing_or_empty_file_fails(tmp_path):
    print("ota_gain: bad gain files")
    with pytest.raises(ValueError, match="expected 6 numbers"):
        read_gain(CASES / "ota_gain_garbled.txt")
    with pytest.raises(OSError):
        read_gain(CASES / "ota_gain_no_such_file.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        read_gain(empty)
    with pytest.raises(ValueError, match="bad frequency"):
        read_gain(write_rows(tmp_path / "skew.txt", [(1e3, 1.0, 0.0, 2e3, 1.0, 0.0)]))


@pytest.mark.parametrize("volts", [0.1, 0.6])
def test_output_away_from_ref_fails(tmp_path, volts):
    with pytest.raises(ValueError, match="OUT settles"):
        output_level(write_rows(tmp_path / "level.txt", [(0.0, volts)]))


def test_output_near_ref_passes(tmp_path):
    assert output_level(write_rows(tmp_path / "level.txt", [(0.0, 0.351)])) == pytest.approx(0.351)


def test_deck_on_a_stub_reads_60_db(tmp_path):
    # the stub's gm is 62.832 uS per uA drawn from IB, so a wrong bias, a wrong sign or a lost loop shows
    print("ota_gain: bench deck on a stub of 60.00 dB at 1 kHz")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.2\n")
    level_file, gain_file = ota_gain.simulate(tmp_path, header, CASES / "ota_gain_stub.sp")
    assert output_level(level_file) == pytest.approx(0.35, abs=1e-3)
    assert gain_db(read_gain(gain_file))[0] == pytest.approx(59.9989, abs=0.01)
