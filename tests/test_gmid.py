"""gm/ID table arithmetic."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gmid  # noqa: E402


def test_weak_inversion_slope():
    # exponential device: gm/ID is 1/(n UT) exactly
    slope = 1.0 / (1.4 * 0.02585)
    vgs = np.linspace(0.1, 0.4, 61)
    current = 1e-12 * np.exp(slope * vgs)
    current2 = current * 1.001
    rows = gmid.derive(vgs, current, current2, 5e-6)
    inner = [r["gm_id"] for r in rows[2:-2]]
    assert np.allclose(inner, slope, rtol=5e-3)
    assert rows[10]["id_w"] == pytest.approx(current[10] / 5e-6)


def test_output_conductance_sign():
    # more current at higher VDS: positive gds, finite intrinsic gain
    vgs = np.linspace(0.3, 0.6, 31)
    current = 1e-6 * (vgs - 0.2) ** 2
    rows = gmid.derive(vgs, current, current * 1.01, 1e-6, dv_ds=0.01)
    assert all(r["gds_s"] > 0 for r in rows)
    assert rows[5]["gds_s"] == pytest.approx(current[5] * 0.01 / 0.01)


def test_square_law_gm():
    # square law: gm/ID is 2/(VGS - VT), which catches a factor of two
    vgs = np.linspace(0.5, 0.9, 401)
    current = 1e-4 * (vgs - 0.3) ** 2
    rows = gmid.derive(vgs, current, current, 1e-6)
    mid = rows[200]
    assert mid["gm_id"] == pytest.approx(2 / (mid["vgs"] - 0.3), rel=1e-3)


@pytest.mark.parametrize("vgs, current", [
    ([0.1, 0.2], [1e-9, 2e-9]),
    ([0.3, 0.2, 0.1], [1e-9, 2e-9, 3e-9]),
    ([0.1, 0.2, 0.3], [1e-9, float("nan"), 3e-9]),
])
def test_garbled_sweep_fails(vgs, current):
    with pytest.raises(ValueError):
        gmid.derive(vgs, current, current, 1e-6)


def _peaked_rows():
    # leakage floor below 0.2 V, weak inversion to the peak, square law above
    vgs = np.linspace(0.0, 0.9, 181)
    slope = 1.0 / (1.5 * 0.02585)
    weak = 1e-12 * np.exp(slope * vgs)
    strong = 2e-5 * np.clip(vgs - 0.35, 0, None) ** 2
    current = 3e-13 + weak * 1e-3 + strong
    return gmid.derive(vgs, current, current * 1.001, 1e-6)


def test_lookup_falling_side():
    rows = _peaked_rows()
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id"])
    low = gmid.lookup(rows, 10)
    assert low["vgs"] > rows[peak]["vgs"]
    assert low["gm_id"] == pytest.approx(10, rel=0.05)
    # a value that the rising side also crosses must come from above the peak
    rising = next(r for r in rows[:peak] if r["gm_id"] > 5)
    below_peak = gmid.lookup(rows, rising["gm_id"])
    assert below_peak["vgs"] > rows[peak]["vgs"]


def test_lookup_unreachable():
    rows = _peaked_rows()
    top = max(r["gm_id"] for r in rows)
    assert gmid.lookup(rows, top * 1.01) is None
    assert gmid.lookup(rows, top * 0.99) is not None


def test_lookup_empty_fails():
    with pytest.raises(ValueError):
        gmid.lookup([], 20)
