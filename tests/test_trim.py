"""Tests of the trim search."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from trim import (Bench, MonotonicityError, SimulationError, TARGET_RATIO, TrimRangeError, bits,  # noqa: E402
                  first_order_ratio, hint_lines, hints_in_netlist, read_hints, search_code, state_lines)

CASES = ROOT / "tests" / "cases"


def part(untrimmed_hz):
    """ratio(code) of a first-order part whose corner is untrimmed_hz at code 10."""
    def corner(code):
        return untrimmed_hz * (0.71 + 0.0285 * code) / (0.71 + 0.0285 * 10)

    def ratio(code):
        assert 0 <= code <= 31
        return first_order_ratio(corner(code))
    return ratio, corner


def brute_force(ratio):
    return max(code for code in range(32) if ratio(code) >= TARGET_RATIO)


def test_target_ratio_is_first_order_at_100_hz():
    assert TARGET_RATIO == pytest.approx(0.7106, abs=1e-4)
    assert first_order_ratio(100.0) == pytest.approx((1 / math.sqrt(2)) / (1000 / math.hypot(1000, 100)))


@pytest.mark.parametrize("untrimmed_hz", [64.0, 75.0, 99.5, 100.0, 118.0, 136.0])
def test_search_finds_code_just_below_100_hz(untrimmed_hz):
    ratio, corner = part(untrimmed_hz)
    code = search_code(ratio)
    print(f"untrimmed {untrimmed_hz} Hz: code {code}, corner {corner(code):.1f} Hz")
    assert code == brute_force(ratio)
    assert corner(code) <= 100.0 < corner(code + 1)


def test_known_answer():
    # 100 Hz at code 10 exactly: code 10 is kept, code 11 is above
    ratio, _ = part(100.0)
    assert search_code(ratio) == 10
    ratio, _ = part(90.0)
    assert search_code(ratio) == 13


def test_each_code_is_measured_once():
    ratio, _ = part(87.0)
    calls = []

    def counted(code):
        calls.append(code)
        return ratio(code)
    search_code(counted)
    print(f"codes measured: {calls}")
    assert len(calls) == len(set(calls))
    assert len(calls) <= 8


def test_rising_ratio_is_rejected():
    ratio, _ = part(100.0)
    with pytest.raises(MonotonicityError):
        search_code(lambda code: ratio(31 - code))


def test_flat_ratio_is_rejected():
    with pytest.raises(MonotonicityError):
        search_code(lambda code: 0.7)


@pytest.mark.parametrize("untrimmed_hz, end", [(160.0, 0), (55.0, 31)])
def test_target_out_of_range(untrimmed_hz, end):
    ratio, _ = part(untrimmed_hz)
    with pytest.raises(TrimRangeError) as error:
        search_code(ratio)
    print(f"untrimmed {untrimmed_hz} Hz: {error.value}")
    assert error.value.code == end


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -0.5])
def test_bad_ratio_fails(bad):
    with pytest.raises(ValueError):
        search_code(lambda code: bad)


# operating-point hints
@pytest.mark.parametrize("vdd, ref, outp", [(1.08, 0.38, 0.381), (1.2, 0.35, 0.351), (1.32, 0.32, 0.321)])
def test_hints_of_the_corner_block(vdd, ref, outp):
    hints = read_hints(CASES / "hints_per_corner.inc", vdd=vdd)
    print(f"{vdd} V: {hints}")
    assert hints["v(ref)"] == ref
    assert hints["v(xdut.outp)"] == outp


def test_hints_on_one_line():
    hints = read_hints(CASES / "hints_per_corner.inc", vdd=1.2)
    assert hints == {"v(ref)": 0.35, "v(xdut.outp)": 0.351, "v(xdut.xpre.x)": 0.349}


# VQ's hints are offsets from the supply, read at the supply of the run
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_supply_hints_follow_the_supply(vdd):
    hints = read_hints(CASES / "hints_supply.inc", vdd=vdd)
    print(f"{vdd} V: {hints}")
    assert hints["v(ref)"] == 0.35
    assert hints["v(xdut.xpre.xrst.vq)"] == pytest.approx(vdd - 0.001, abs=1e-12)
    assert hints["v(xdut.xpre.xrst.dumg)"] == pytest.approx(vdd + 0.002, abs=1e-12)


@pytest.mark.parametrize("case", ["hints_garbled.inc", "hints_unclosed.inc", "hp_garbled.txt",
                                  "hints_supply_garbled.inc"])
def test_bad_hint_file_fails(case):
    with pytest.raises(ValueError) as error:
        read_hints(CASES / case)
    print(f"{case}: {error.value}")


# bench state
@pytest.mark.parametrize("code, expected", [(10, [0, 1, 0, 1, 0]), (17, [1, 0, 0, 0, 1]), (31, [1] * 5)])
def test_bits_lsb_first(code, expected):
    assert bits(code) == expected


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        bits(code)


def test_state_lines_hold_code_and_supply():
    lines = "\n".join(state_lines(17, 1.08))
    assert ".param vsup_from=1.08 vsup_to=1.08" in lines
    assert ".param bit0_from=1 bit0_to=1" in lines and ".param bit4_from=1 bit4_to=1" in lines
    assert ".param bit1_from=0 bit1_to=0" in lines
    assert "EFAST" in lines
    assert "EFAST" not in "\n".join(state_lines(17, 1.08, boost=False))


def test_hint_lines_are_parameters():
    lines = hint_lines(["v(a)", "v(b)"], {"v(a)": 0.25, "v(b)": 0.5})
    assert lines == [".param hint0=0.25", ".param hint1=0.5", ".nodeset v(a)={hint0}", ".nodeset v(b)={hint1}"]


class FakeSpice:
    """Answers the bench's commands. An operating point converges only under the listed settings."""

    def __init__(self, converges):
        self.converges = converges
        self.params = {}
        self.commands = []

    def run(self, commands):
        lines = []
        for command in commands:
            self.commands.append(command)
            words = command.split()
            if words[0] == "alterparam":
                name, value = words[1].split("=")
                self.params[name] = float(value)
            elif words[0] in ("op", "dc"):
                if not self.converges(self.params, words[0]):
                    lines.append("Note: Transient op started")
            elif words[0] == "print":
                lines += [f"{name} = {0.35 + self.params.get('fast_to', 0) * 0.1}" for name in words[1:]]
            elif words[0] == "echo":
                name = command.split('"')[1].split(" = ")[0]
                lines.append(f"{name} = 0.4")
        return lines


def fake_bench(converges):
    messages = []
    spice = FakeSpice(converges)
    bench = Bench(spice, {"v(ref)": 0.35, "v(xdut.outp)": 0.35}, messages.append)
    return bench, spice, messages


def test_settle_through_the_boost():
    bench, spice, messages = fake_bench(lambda params, analysis: True)
    bench.settle(12, 1.2, 27)
    print(messages)
    assert not messages
    assert bench.state == (12, 1.2, 27)
    assert "dc vmove 0 1 0.05" in spice.commands
    assert spice.commands[-1] == "option temp=27"
    assert spice.params["bit2_from"] == 1 and spice.params["bit3_from"] == 1 and spice.params["bit0_from"] == 0


def test_settle_falls_back_to_a_direct_operating_point():
    bench, spice, messages = fake_bench(lambda params, analysis: params.get("fast_from") == 0 and analysis == "op"
                                        and params.get("fast_to") == 0)
    bench.settle(5, 1.32, 70)
    print(messages)
    assert len(messages) == 2 and "FAST boost" in messages[0]
    assert bench.state == (5, 1.32, 70)


def test_settle_without_operating_point_fails():
    bench, spice, messages = fake_bench(lambda params, analysis: False)
    with pytest.raises(SimulationError):
        bench.settle(5, 1.2, 27)
    print(messages)
    assert bench.state is None


def test_nan_voltage_is_no_operating_point():
    bench, spice, messages = fake_bench(lambda params, analysis: True)
    spice.run = lambda commands, run=spice.run: [line.replace("0.35", "nan") for line in run(commands)]
    with pytest.raises(SimulationError):
        bench.settle(5, 1.2, 27)


def test_hints_on_removed_nets_are_left_out():
    print("trim: hints on nets that the netlist no longer has")
    netlist = """.subckt trim_div IUNIT ITAIL VDD
XBS1 B1 IUNIT VDD VDD sg13_hv_pmos w=4u
+ l=10u
XBL8B ITAIL IUNIT
+ BM8 VDD sg13_hv_pmos w=4u l=10u
.ends trim_div
"""
    paths = {"xdut": "afe", "xdut.xpre.xdiv": "trim_div"}
    hints = {"v(ref)": 0.35, "v(xdut.xpre.xdiv.b1)": 1.0, "v(xdut.xpre.xdiv.bm8)": 0.9,
             "v(xdut.xpre.xdiv.bm16)": 0.9, "v(xdut.xpre.xota.n1)": 0.5}
    messages = []
    kept = hints_in_netlist(hints, [netlist], paths, messages.append)
    assert kept == {"v(ref)": 0.35, "v(xdut.xpre.xdiv.b1)": 1.0, "v(xdut.xpre.xdiv.bm8)": 0.9,
                    "v(xdut.xpre.xota.n1)": 0.5}
    assert "v(xdut.xpre.xdiv.bm16)" in messages[0]


def test_hints_of_the_committed_netlist_all_present():
    print("trim: every committed hint names a net of the schematic")
    texts = [(ROOT / "cells" / f"{cell}.sp").read_text() for cell in
             ("pad_guard", "esd_in", "ser_sw", "rst_sw", "cap_array", "ota", "fb_gm", "trim_div", "bias", "buffer",
              "mux_tg", "preamp", "afe")]
    from nodeset import block_paths
    hints = read_hints()
    assert hints_in_netlist(hints, texts, block_paths()) == hints
