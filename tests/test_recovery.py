"""Tests of the recovery bench's deck handling."""
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from recovery import WITNESSES, build, channel_hints, cpu_seconds, divide_step, inline, split_deck, witness  # noqa: E402
from trim import SimulationError  # noqa: E402

DECK = (ROOT / "benches" / "recovery.sp").read_text()


def test_split_keeps_circuit_and_commands_apart():
    title, circuit, commands = split_deck(DECK)
    print(f"{title}: {len(commands)} commands")
    assert title.startswith("Recovery")
    assert ".control" not in circuit and ".endc" not in circuit and ".end\n" not in circuit
    assert "XSEQ" in circuit and "VSIG" in circuit
    assert commands[0].startswith("save") and any(line.startswith("tran ") for line in commands)
    assert not any(line.startswith("*") for line in commands)


@pytest.mark.parametrize("blocks", [0, 2])
def test_deck_needs_one_control_block(blocks):
    title, circuit, commands = split_deck(DECK)
    block = ".control\n" + "\n".join(commands) + "\n.endc\n"
    with pytest.raises(ValueError):
        split_deck(title + "\n" + circuit + block * blocks + ".end\n")


def test_inline_writes_out_includes_and_root(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.sp").write_text('R1 a b 1k\nA1 x y model\n.model model d_cosim sim_args=["$ROOT/x.vvp"]\n')
    (tmp_path / "outer.inc").write_text(".include cells/inner.sp\nR2 b 0 2k\n")
    text = inline(".include outer.inc\nV1 a 0 1\n", tmp_path)
    print(text)
    assert text.index("R1 a b 1k") < text.index("R2 b 0 2k") < text.index("V1 a 0 1")
    assert f'"{tmp_path}/x.vvp"' in text and "$ROOT" not in text and ".include" not in text


def test_inline_missing_include_fails(tmp_path):
    with pytest.raises(ValueError):
        inline(".include nowhere.inc\n", tmp_path)


def test_hints_move_to_the_channel_instance():
    hints = channel_hints({"v(ref)": 0.35, "v(xdut.outp)": 0.34, "v(xdut.xpre.xdut.n1)": 0.2})
    assert hints == {"v(ref)": 0.35, "v(xafe.outp)": 0.34, "v(xafe.xpre.xdut.n1)": 0.2}


def test_build_puts_header_netlist_and_hints_in_order():
    text, commands = build("/h/header.spice", "/h/cells.spice", 10, 1.2, {"v(xafe.outp)": 0.35}, DECK)
    lines = text.splitlines()
    assert lines[0].startswith("Recovery")
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert text.index(".param trimming=1") < text.index(".param bit0_from=0") < text.index(".nodeset v(xafe.outp)={hint0}")
    assert lines[-1] == ".end" and ".control" not in text
    assert "$ROOT" not in text and str(ROOT / "build" / "blank_seq") in text


def test_cpu_time_of_a_process():
    first = cpu_seconds(os.getpid())
    end = time.process_time() + 0.3
    while time.process_time() < end:
        pass
    second = cpu_seconds(os.getpid())
    print(f"{first:.2f} s, then {second:.2f} s")
    assert 0.2 < second - first < 0.6


def test_cpu_time_of_no_process_fails():
    with pytest.raises(OSError):
        cpu_seconds(2 ** 22 + 1)


class Printer:
    def __init__(self, lines):
        self.lines = lines

    def run(self, commands):
        assert all(command.startswith("print @") for command in commands)
        return self.lines


def test_witness_reads_each_threshold_shift():
    lines = [f"@{name}[delvto] = {index * 1e-3 - 1e-3}" for index, name in enumerate(WITNESSES)]
    values = witness(Printer(["Circuit: recovery"] + lines))
    assert values == {name: index * 1e-3 - 1e-3 for index, name in enumerate(WITNESSES)}


def test_witness_with_a_device_missing_fails():
    lines = [f"@{name}[delvto] = 1e-3" for name in WITNESSES[1:]]
    with pytest.raises(SimulationError):
        witness(Printer(lines + ["Error: no such device"]))


def test_step_divisor_quarters_the_step_and_keeps_the_stop():
    commands = ["save v(x)", "tran 2u 17.2m 0 5u", "meas tran a avg v(x) from=1m to=2m"]
    divided = divide_step(commands, 4)
    print(f"recovery: {commands[1]} -> {divided[1]}")
    assert divided[1] == "tran 5e-07 17.2m 0 1.25e-06"
    assert divided[0] == commands[0] and divided[2] == commands[2]
    assert divide_step(commands, 1)[1] == "tran 2e-06 17.2m 0 5e-06"


def test_step_divisor_reads_the_deck():
    title, circuit, commands = split_deck(DECK)
    line = next(line for line in divide_step(commands, 2) if line.startswith("tran "))
    assert line.split()[1:] == ["1e-06", "17.2m", "0", "2.5e-06"]


@pytest.mark.parametrize("commands", [["save v(x)"], ["tran 2u 17.2m 0 5u", "tran 1u 2m 0 2u"], ["tran 2x 17.2m 0 5u"]])
def test_step_divisor_needs_one_readable_tran(commands):
    with pytest.raises(ValueError):
        divide_step(commands, 4)


def test_step_divisor_refuses_a_coarser_grid():
    with pytest.raises(ValueError):
        divide_step(["tran 2u 17.2m 0 5u"], 0)
