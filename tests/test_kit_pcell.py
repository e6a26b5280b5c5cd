"""Tests of the kit PCell call in layout/kit.py."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from kit import kit_pcell  # noqa: E402


class Refused:
    """Stands in for subprocess.run: keeps each call's environment and reports a failed KLayout."""

    def __init__(self):
        self.envs = []

    def __call__(self, command, env, **options):
        self.envs.append(env)
        return subprocess.CompletedProcess(command, 1, stdout="", stderr="refused here")


# The kit's library writes fixed-name files into the temporary folder and deletes them, so each
# block's KLayout must get a temporary folder of its own (two blocks drawn at once raced in /tmp).
def test_each_block_folder_gets_its_own_temporary_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("TMPDIR", "/tmp")
    refused = Refused()
    monkeypatch.setattr(subprocess, "run", refused)
    for block in ("rst_sw", "trim_div"):
        with pytest.raises(RuntimeError, match="refused here"):
            kit_pcell(gdstk.Library(), "nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, tmp_path / block)
    scratch = [Path(env["TMPDIR"]) for env in refused.envs]
    print(f"kit_pcell: TMPDIR {scratch[0]} and {scratch[1]}")
    assert scratch[0] != scratch[1]
    for folder, block in zip(scratch, ("rst_sw", "trim_div")):
        assert folder.is_dir() and folder.parent == (tmp_path / block).resolve()


def test_missing_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kit_pcell(gdstk.Library(), "nmosHV", {"w": "1u"}, tmp_path)
