"""Failures that every command bench of a drawn block shares."""
import importlib
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

BENCHES = ["gm_f", "ota_gain", "divider_steps", "ser_sw_bench", "rst_sw_bench"]


@pytest.mark.parametrize("name", BENCHES)
def test_failed_simulation_fails(name, tmp_path):
    print(f"{name}: a netlist that does not exist")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.2\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        importlib.import_module(name).simulate(tmp_path, header, tmp_path / "no_such_netlist.spice")


@pytest.mark.parametrize("name", BENCHES)
def test_run_without_signoff_fails(name, monkeypatch):
    print(f"{name}: run outside signoff")
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(RuntimeError, match="run this through signoff"):
        importlib.import_module(name).main()
