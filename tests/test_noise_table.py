"""Noise summary parsing."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_table  # noqa: E402

SUMMARY = """inoise_total = 5.0000000000e-06
inoise_total_r.xel.rspread = 3.0000000000e-06
inoise_total_r.xel.rspread_thermal = 3.0000000000e-06
inoise_total_d.xel.dfwd = 4.0000000000e-06
inoise_total_d.xel.dfwd_id = 4.0000000000e-06
inoise_total_n.xdut.xpre.xota.xm1.nsg13_hv_pmos = 1.0000000000e-06
inoise_total_n.xdut.xpre.xota.xm1.nsg13_hv_pmos_flicker = 9.0000000000e-07
inoise_total_n.xdut.xesd.xr1.nr1_body thermal noise = 8.0000000000e-06
"""


def test_known_summary():
    total, devices = noise_table.parse(SUMMARY)
    assert total == pytest.approx(5e-6)
    assert set(devices) == {"r.xel.rspread", "d.xel.dfwd", "n.xdut.xpre.xota.xm1.nsg13_hv_pmos"}
    # 3 and 4 in quadrature is 5, not 7 and not 3.5
    assert noise_table.electrode_share(devices) == pytest.approx(5e-6)


def test_order_does_not_matter():
    lines = SUMMARY.splitlines()
    total, devices = noise_table.parse("\n".join(reversed(lines)))
    assert total == pytest.approx(5e-6)
    assert noise_table.electrode_share(devices) == pytest.approx(math.hypot(3e-6, 4e-6))


@pytest.mark.parametrize("text", [
    "",
    "inoise_total = 5e-6\n",
    "inoise_total_r.xel.rct = 1e-6\n",
    "inoise_total = abc\ninoise_total_r.xel.rct = 1e-6\n",
    "inoise_total = 5e-6\ninoise_total_r.xel.rct = -1e-6\n",
])
def test_garbled_summary_fails(text):
    with pytest.raises(ValueError):
        noise_table.parse(text)


def test_missing_electrode_fails():
    with pytest.raises(ValueError):
        noise_table.electrode_share({"n.xdut.xm1": 1e-6})


def test_groups_add_in_quadrature():
    devices = {
        "n.xdut.xpre.xota.xm1.nsg13_hv_pmos": 3e-6,
        "n.xdut.xpre.xota.xm2.nsg13_hv_pmos": 4e-6,
        "n.xdut.xpre.xfb.xm4.nsg13_hv_nmos": 2e-6,
        "n.xdut.xmux.xmp.nsg13_lv_pmos": 1e-6,
    }
    groups = dict(noise_table.grouped(devices))
    assert groups["OTA input pair"] == pytest.approx(5e-6)
    assert groups["transconductor"] == pytest.approx(2e-6)
    assert groups["rest"] == pytest.approx(1e-6)
    assert [label for label, _ in noise_table.grouped(devices)][0] == "OTA input pair"


def test_first_matching_group_wins():
    # the pair is listed ahead of the catch-all OTA group, in either order of the devices
    for order in (1, -1):
        devices = dict(list({"n.xdut.xpre.xota.xmc5.nsg13_hv_nmos": 2e-6,
                             "n.xdut.xpre.xota.xm1.nsg13_hv_pmos": 1e-6}.items())[::order])
        groups = dict(noise_table.grouped(devices))
        assert groups == {"OTA cascodes and their bias": pytest.approx(2e-6), "OTA input pair": pytest.approx(1e-6)}
