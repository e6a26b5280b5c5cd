"""Tests of the gate-level Verilog to SPICE converter."""
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import seq_spice  # noqa: E402

PORTS = ["A", "CLK", "RN", "Y", "Q"]


@pytest.fixture(scope="module")
def kit():
    subckts = seq_spice.read_subckts(seq_spice.kit_file("spice/sg13g2_stdcell.spice"))
    directions = seq_spice.read_directions(seq_spice.kit_file("lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
    return subckts, directions


def convert(text, kit, ports=PORTS):
    deck, _ = seq_spice.convert(text, "small", ports, *kit, "small on sg13g2_stdcell")
    return deck


def small():
    return (CASES / "seq_small.v").read_text()


def test_known_answer(kit):
    assert convert(small(), kit) == (CASES / "seq_small.sp").read_text()


def test_kit_pin_order_is_read(kit):
    assert kit[0]["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit[1]["sg13g2_dfrbp_1"]["Q_N"] == "output"
    assert kit[1]["sg13g2_dfrbp_1"]["RESET_B"] == "input"


def test_pin_order_follows_library(kit, tmp_path):
    library = tmp_path / "cells.spice"
    text = Path(seq_spice.kit_file("spice/sg13g2_stdcell.spice")).read_text()
    library.write_text(text.replace(".subckt sg13g2_inv_1 Y A VDD VSS", ".subckt sg13g2_inv_1 A Y VDD VSS"))
    swapped = (seq_spice.read_subckts(library), kit[1])
    assert "X_1_ A sampled VDD VSS sg13g2_inv_1" in convert(small(), swapped)
    assert "X_1_ sampled A VDD VSS sg13g2_inv_1" in convert(small(), kit)


def test_garbled_input_fails(kit):
    with pytest.raises(seq_spice.ConvertError, match="cannot read connections"):
        convert((CASES / "seq_garbled.v").read_text(), kit)


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_tielo _4_", "sg13g2_tiemid _4_", "not in the kit"),
    (".A(A),\n    .Y(\\inv.out )", ".Y(\\inv.out )", "input A of sg13g2_inv_1 is not connected"),
    (".B(1'h1)", ".C(1'h1)", "has no pin C"),
    (".B(1'h1)", ".B(1'hx)", "cannot map connection"),
    (".B(state[0])", ".B(state)", "whole bus"),
    (".B(state[0])", ".B(missing)", "not declared"),
    ("assign sampled = \\inv.out ;", "assign Y = A;", "joined by an assign"),
    (".L_LO(state[1])", ".L_LO(state[0])", "several drivers"),
    ("sg13g2_tielo _4_ (\n    .L_LO(state[1])\n  );", "", "never driven"),
    ("endmodule", "", "not closed by endmodule"),
    ("module small(", "module large(", "module small not found"),
])
def test_bad_netlist_fails(kit, old, new, message):
    text = small()
    assert old in text
    with pytest.raises(seq_spice.ConvertError, match=message):
        convert(text.replace(old, new), kit)


def test_port_list_must_match(kit):
    with pytest.raises(seq_spice.ConvertError, match="differ"):
        convert(small(), kit, ports=["A", "CLK", "RN", "Y"])


def test_command_line(tmp_path):
    out = tmp_path / "small.sp"
    run = subprocess.run([sys.executable, str(SCRIPTS / "seq_spice.py"), "--top", "small", "--ports", " ".join(PORTS),
                          str(CASES / "seq_small.v"), str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == (CASES / "seq_small.sp").read_text()


def test_command_line_fails_on_garbled_input(tmp_path):
    out = tmp_path / "garbled.sp"
    run = subprocess.run([sys.executable, str(SCRIPTS / "seq_spice.py"), "--top", "small", "--ports", " ".join(PORTS),
                          str(CASES / "seq_garbled.v"), str(out)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "error" in run.stderr
    assert not out.exists()


def test_command_line_fails_on_missing_input(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPTS / "seq_spice.py"), str(tmp_path / "none.v"),
                          str(tmp_path / "none.sp")], capture_output=True, text=True)
    assert run.returncode != 0
