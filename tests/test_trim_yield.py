"""Tests of the model's trim yield."""
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import trim_yield  # noqa: E402
from model import parameters  # noqa: E402
from test_model import ideal  # noqa: E402


def run_folder(folder, fixed_steps=25.0, slope_factor=1.5):
    folder.mkdir(parents=True, exist_ok=True)
    condition = ideal(fixed_steps=fixed_steps, slope_factor=slope_factor)
    conditions = {key: replace(condition, temp_c=float(key.split("C")[0])) for key in trim_yield.HELD_KEYS}
    parameters.save(folder / "model_params.json", conditions)
    return folder


def test_one_part_of_round_values(tmp_path):
    print("trim_yield: one part of round values")
    conditions = trim_yield.load_run(run_folder(tmp_path))
    code, low, high, untrimmed = trim_yield.one_part(conditions)
    # the slope factor holds over temperature here, so the corner moves as 1/T: 0 C high, 70 C low
    assert code == 10
    assert low < untrimmed < high
    assert 75 < low and high < 125


def test_deviations_are_relative_and_centred(tmp_path):
    print("trim_yield: deviations of two samples")
    nominal = trim_yield.load_run(run_folder(tmp_path / "tt"))
    plus = trim_yield.load_run(run_folder(tmp_path / "s1", slope_factor=1.5 * 1.02))
    minus = trim_yield.load_run(run_folder(tmp_path / "s2", slope_factor=1.5 * 0.98))
    rows = trim_yield.deviations(nominal, [plus, minus])
    column = trim_yield.MISMATCHED.index("slope_factor")
    assert rows[0, column] == pytest.approx(0.02)
    assert rows[1, column] == pytest.approx(-0.02)
    # the same order reversed gives the rows reversed
    assert np.allclose(trim_yield.deviations(nominal, [minus, plus]), rows[::-1])


def test_draws_follow_the_samples_spread():
    print("trim_yield: spread of the draws")
    rows = np.array([[0.02], [-0.02]])
    draws = trim_yield.draw(rows, 20000, seed=1)
    # two samples at +-2 % have a standard deviation of 2.83 %
    assert draws.std() == pytest.approx(0.0283, rel=0.03)
    assert np.array_equal(draws, trim_yield.draw(rows, 20000, seed=1))


def test_yield_counts_codes_out_of_range(tmp_path):
    print("trim_yield: parts whose code leaves the range")
    conditions = trim_yield.load_run(run_folder(tmp_path / "tt", fixed_steps=9.0))
    width = len(trim_yield.HELD_KEYS) * len(trim_yield.MISMATCHED)
    column = trim_yield.MISMATCHED.index("fixed_steps")
    rows = np.zeros((2, width))
    # the fixed part 9 needs code 26, and one part with a tenth of it would need 34
    for index in range(len(trim_yield.HELD_KEYS)):
        rows[1, index * len(trim_yield.MISMATCHED) + column] = -0.9
    result = trim_yield.corner_yield(conditions, rows)
    assert result["draws"] == 2
    assert result["pass"] == 1
    assert result["code_fail"] == 1
    assert result["code_min"] == 26 and result["code_max"] == 31


def test_missing_condition_fails(tmp_path):
    folder = run_folder(tmp_path / "tt")
    conditions = parameters.load(folder / "model_params.json")
    del conditions[trim_yield.HELD_KEYS[-1]]
    parameters.save(folder / "model_params.json", conditions)
    with pytest.raises(ValueError):
        trim_yield.load_run(folder)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        trim_yield.main([str(tmp_path), "--out", str(tmp_path / "out.rst")])
    with pytest.raises(ValueError):
        trim_yield.deviations({}, [])


def test_failed_samples_are_listed(tmp_path):
    print("trim_yield: a sample without parameters")
    for name in ("tt_sample_1", "tt_sample_2", "tt_sample_3", "tt_sample_4"):
        run_folder(tmp_path / name)
    (tmp_path / "tt_sample_3" / "model_params.json").unlink()
    (tmp_path / "tt_sample_3" / "command.log").write_text("model: block runs\nmodel: failed: no DC operating point\n")
    samples, failed = trim_yield.load_samples(tmp_path)
    assert len(samples) == 3
    assert failed == [("tt_sample_3", "model: failed: no DC operating point")]
    (tmp_path / "tt_sample_2" / "model_params.json").write_text("{")
    with pytest.raises(ValueError):
        trim_yield.load_samples(tmp_path)
