"""Which nets the operating-point hints keep."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import nodeset  # noqa: E402

CELL = """\
* a cell with a comment, a device with parameters and a subcircuit instance
.subckt demo IN OUT VDD VSS
XM1 mid IN VSS VSS sg13_lv_nmos w=1u l=1u
XM2 OUT mid VDD VDD sg13_lv_pmos w=2u l=1u
XC1 OUT VSS cap_cmim w=10u l=10u
.ends demo
"""


def test_schematic_nets_are_ports_and_terminals(tmp_path):
    (tmp_path / "demo.sp").write_text(CELL)
    nets = nodeset.schematic_nets("demo", tmp_path)
    print("nodeset: nets", sorted(nets))
    assert nets == {"in", "out", "vdd", "vss", "mid"}


def test_extracted_only_nets_are_not_schematic_nets():
    nets = nodeset.schematic_nets("ota")
    assert {"d1", "d2", "tail", "inp", "inm"} <= nets
    assert "untied_substrate" not in nets and "sg13_hv_pmos" not in nets


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        nodeset.schematic_nets("missing_cell", tmp_path)


def test_a_cell_file_without_its_subcircuit_fails(tmp_path):
    (tmp_path / "demo.sp").write_text(CELL.replace("demo", "other"))
    with pytest.raises(ValueError, match="no subcircuit demo"):
        nodeset.schematic_nets("demo", tmp_path)


def test_block_paths_name_their_cells():
    paths = nodeset.block_paths()
    assert paths["xdut"] == "afe"
    assert paths["xdut.xpre.xota"] == "ota" and paths["xdut.xpre.xcap"] == "cap_array"


def test_supply_hints_written_and_read_at_each_supply(tmp_path):
    print("nodeset: VQ's hint is written as an offset from the supply and read back at each")
    path = tmp_path / "hints.inc"
    hints = {"v(xdut.xpre.xrst.vq)": 1.07996, "v(ref)": 0.38123}
    lines = [f".nodeset {node}={nodeset.hint_text(node, value)}" for node, value in hints.items()]
    assert lines[0] == ".nodeset v(xdut.xpre.xrst.vq)={vdd-0.001}"
    path.write_text("* corner ss_cold\n" + "\n".join(lines) + "\n")
    for vdd in (1.08, 1.32):
        read = nodeset.committed_hints(path, vdd)["ss_cold"]
        assert read["v(xdut.xpre.xrst.vq)"] == pytest.approx(vdd - 0.001, abs=1e-12)
        assert read["v(ref)"] == 0.38123
    shifted = nodeset.follow_supply(hints, {"vdd": 1.32})
    assert shifted == {"v(xdut.xpre.xrst.vq)": pytest.approx(1.319), "v(ref)": 0.38123}
