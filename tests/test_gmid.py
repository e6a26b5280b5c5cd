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
