"""Merging of parallel fingers in an extracted netlist."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = [
    ".subckt pair A B T",
    "X1 T A D T sg13_hv_pmos ad=4p pd=20u as=4p ps=20u w=25u l=0.55u pre_layout=0",
    "X2 D A T T sg13_hv_pmos ad=4p pd=20u as=4p ps=20u w=25u l=0.55u pre_layout=0",
    "X3 T A D T sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=25u l=0.55u pre_layout=0",
    "X4 T B E T sg13_hv_pmos ad=4p pd=20u as=4p ps=20u w=25u l=0.55u pre_layout=0",
    "X5 E B T T sg13_hv_pmos ad=4p pd=20u as=4p ps=20u w=10u l=0.55u pre_layout=0",
    "Cw0 A T 1e-15",
    ".ends pair",
]


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_merge_in_either_orientation():
    merged = devices(merge_fingers.merge(NETLIST))
    print("merge_fingers: merged", sorted(merged))
    assert sorted(merged) == ["X1", "X4", "X5"]
    first = merged["X1"]
    assert "ng=3" in first and "w=7.5e-05" in first
    # 4 + 4 + 1 pF of drain area, not 4 and not 12
    assert "ad=9e-12" in first and "ps=4.5e-05" in first


def test_other_gates_widths_and_order_stay_apart():
    merged = merge_fingers.merge(NETLIST)
    assert merged[0] == ".subckt pair A B T" and merged[-1] == ".ends pair"
    assert "Cw0 A T 1e-15" in merged
    names = devices(merged)
    assert "ng=1" in names["X4"] and "ng=1" in names["X5"]
    # in reverse order the first finger of each group names it
    reordered = devices(merge_fingers.merge(NETLIST[:1] + NETLIST[5:0:-1] + NETLIST[6:]))
    assert sorted(reordered) == ["X3", "X4", "X5"]
    assert "ng=3" in reordered["X3"] and "ad=9e-12" in reordered["X3"]


@pytest.mark.parametrize("line", [
    "X9 T A D T sg13_hv_pmos ad=4p w=25x l=0.55u",
    "X9 T A D T sg13_hv_pmos ad w=25u l=0.55u",
    "X9 T A D T sg13_hv_pmos ad=4p l=0.55u",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt bad A D T", line, line, ".ends bad"])


SCHEMATIC = [
    ".subckt pair A B T",
    "XM1 D A T T sg13_hv_pmos w=75u l=0.55u ng=3",
    "XM3A E B T T sg13_hv_pmos w=25u l=0.55u ng=1",
    "XM3B E B T T sg13_hv_pmos w=25u l=0.55u ng=1",
    ".ends pair",
]


def test_merged_devices_take_the_schematic_names():
    renamed = devices(merge_fingers.rename(merge_fingers.merge(NETLIST), SCHEMATIC))
    print("merge_fingers: renamed", sorted(renamed))
    # X1 to X3 are XM1 (drain and source swapped), X4 matches the stem of XM3A and XM3B, and
    # X5 matches the same nets and length, so it takes the stem with a suffix
    assert sorted(renamed) == ["XM1", "XM3", "XM3_2"]
    assert renamed["XM1"].split()[1:4] == ["T", "A", "D"]


def test_a_device_of_another_length_keeps_its_name():
    schematic = [line.replace("l=0.55u", "l=1u") if line.startswith("XM1") else line for line in SCHEMATIC]
    renamed = devices(merge_fingers.rename(merge_fingers.merge(NETLIST), schematic))
    assert "X1" in renamed and "XM1" not in renamed


def test_a_schematic_without_subckt_is_refused(tmp_path, monkeypatch):
    extracted = tmp_path / "x.spice"
    extracted.write_text("\n".join(NETLIST) + "\n")
    garbled = tmp_path / "s.sp"
    garbled.write_text("XM1 D A T T sg13_hv_pmos w=75u l=0.55u\n")
    monkeypatch.setattr(sys, "argv", ["merge_fingers", str(extracted), str(tmp_path / "o.spice"),
                                      "--schematic", str(garbled)])
    with pytest.raises(ValueError):
        merge_fingers.main()
