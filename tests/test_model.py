"""Tests of the channel model and its parameter files."""
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import channel, parameters  # noqa: E402
import model_bench  # noqa: E402

GRID = np.logspace(0, 5, 101)
UT_27C = 0.025865


def ideal(**changes):
    """Round values: 2 nA unit, n = 1.5, C1 = 20 pF, CF = 400 fF, an OTA of gain 1e7, no coupling."""
    ones = np.ones_like(GRID)
    values = dict(temp_c=27.0, vdd=1.2, ref_v=0.35, iunit_a=2e-9, fixed_steps=25.0, step_ratio=1.0,
                  slope_factor=1.5, c1=20e-12, cf=400e-15, cx=0.0, series_ohms=1e-3, noise_code=10,
                  frequency=GRID, ota_gain=-1e7 * ones + 0j, ota_supply=0 * ones + 0j, ref_supply=0 * ones + 0j,
                  x_supply=0 * ones + 0j, feedback_shape=ones + 0j, ota_noise=0 * ones, ref_noise=0 * ones,
                  feedback_noise=0 * ones)
    values.update(changes)
    return channel.Condition(**values)


def test_known_corner_and_gain():
    print("model: corner and gain of round values")
    condition = ideal()
    assert channel.thermal_voltage(27) == pytest.approx(UT_27C, rel=1e-4)

    # 36 steps of 2.5 pA, one ninth in M2, n UT = 38.8 mV
    assert channel.tail_current(condition, 11) == pytest.approx(90e-12, rel=1e-9)
    expected_gm = 90e-12 / (9 * 1.5 * UT_27C)
    assert channel.feedback_gm(condition, 11) == pytest.approx(expected_gm, rel=1e-3)
    expected_fc = expected_gm / (2 * math.pi * 400e-15)
    assert expected_fc == pytest.approx(102.56, rel=1e-3)
    assert channel.corner_first_order(condition, 11) == pytest.approx(expected_fc, rel=1e-3)
    assert model_bench.model_corner(condition, 11) == pytest.approx(expected_fc, rel=0.01)

    # C1 / CF = 50 at 1 kHz, less the corner's 0.04 dB
    expected_db = 20 * math.log10(50) + 20 * math.log10(1e3 / math.hypot(1e3, expected_fc))
    assert channel.gain_db(condition, 11) == pytest.approx(expected_db, abs=0.01)


def test_gain_error_of_finite_ota():
    print("model: gain error of a finite OTA")
    # 1/beta = (C1 + CF + Cx) / CF = 55 with 1.6 pF on X, so an OTA gain of 550 costs 10%
    condition = ideal(cx=1.6e-12, ota_gain=-550 * np.ones_like(GRID) + 0j)
    closed = 50 / (1 + 55 / 550)
    high_pass = 1e3 / math.hypot(1e3, channel.corner_first_order(condition, 11) / (1 + 55 / 550))
    assert channel.gain_db(condition, 11) == pytest.approx(20 * math.log10(closed * high_pass), abs=0.02)


def test_search_lands_below_target():
    print("model: production search on the model")
    condition = ideal()
    code = model_bench.model_code(condition)
    # corners rise by 2.85 Hz a code from 71.2 Hz at code 0, so 100 Hz lies between codes 10 and 11
    assert code == 10
    assert channel.corner_first_order(condition, code) < 100 < channel.corner_first_order(condition, code + 1)


def test_search_follows_the_fixed_part():
    print("model: search with half the fixed ladder")
    # a fixed part of 9 steps needs 16 more codes for the same corner
    assert model_bench.model_code(ideal(fixed_steps=9.0)) == 26


def test_divider_that_falls_with_code_fails():
    print("model: a divider whose current falls with the code")
    with pytest.raises(ValueError):
        ideal(step_ratio=-1.0)
    condition = ideal(fixed_steps=60.0)
    # replace's checks apply as the constructor's
    with pytest.raises(ValueError):
        replace(condition, slope_factor=0.0)


def test_supply_through_ref():
    print("model: supply rejection through REF")
    ripple = 0.01 * np.ones_like(GRID) + 0j
    condition = ideal(ref_supply=ripple)
    # REF reaches OUTP one to one, so the worst point is at 100 Hz, where the signal is 3 dB down
    corner = channel.corner_first_order(condition, 11)
    signal = 50 * 100 / math.hypot(100, corner)
    assert channel.psrr_min_db(condition, 11) == pytest.approx(20 * math.log10(signal / 0.01), abs=0.1)


def test_supply_into_x():
    print("model: supply rejection through a capacitance into X")
    # 100 fF from VDD into X against 20 pF of C1 reads 200, or 46 dB, at every frequency
    coupling = 2j * np.pi * GRID * 100e-15
    condition = ideal(x_supply=coupling)
    assert channel.psrr_min_db(condition, 11) == pytest.approx(20 * math.log10(200), abs=0.1)


def test_noise_of_the_transconductor():
    print("model: transconductor noise referred to the input")
    density = 3e-15
    condition = ideal(feedback_noise=density * np.ones_like(GRID), series_ohms=1e-9)
    low, high = channel.BAND_HZ
    expected = density / (2 * math.pi * 20e-12) * math.sqrt(1 / low - 1 / high)
    total, parts = channel.noise_rms(condition, 10, electrode=False)
    assert parts["transconductor"] == pytest.approx(expected, rel=0.02)
    # the 50 Ohm source adds 0.064 uV over the band
    source = math.sqrt(4 * channel.BOLTZMANN * 300.15 * 50 * (high - low))
    assert parts["source"] == pytest.approx(source, rel=0.01)
    assert total == pytest.approx(math.hypot(expected, source), rel=0.02)


def test_noise_of_the_ota():
    print("model: OTA noise times the noise gain")
    density = 40e-9
    condition = ideal(ota_noise=density * np.ones_like(GRID), cx=1.6e-12)
    _, parts = channel.noise_rms(condition, 10, electrode=False)
    low, high = channel.BAND_HZ
    # noise gain 55/50 in the band, a little more near the corner
    assert parts["ota"] == pytest.approx(density * 1.1 * math.sqrt(high - low), rel=0.02)


def test_electrode_impedance():
    print("model: electrode impedance")
    # at 1 kHz the double layer's 530 kOhm shunts the 22 MOhm of the pair and the 70 MOhm,
    # whose real part falls to 22 MOhm / 1736
    impedance = channel.electrode_impedance(np.array([1e3]), 27)[0]
    assert abs(impedance) == pytest.approx(1 / (2 * math.pi * 1e3 * 300e-12), rel=0.01)
    assert impedance.real == pytest.approx(10e3 + 12.7e3, rel=0.02)


# parameter files
def test_parameter_file_round_trip(tmp_path):
    print("model: parameter file round trip")
    path = tmp_path / "params.json"
    parameters.save(path, {"27C_1.2V": ideal()})
    loaded = parameters.load(path)["27C_1.2V"]
    assert loaded.cf == 400e-15
    assert np.array_equal(loaded.ota_gain, ideal().ota_gain)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(OSError):
        parameters.load(tmp_path / "none.json")


@pytest.mark.parametrize("damage", ["not json", "missing key", "short array", "text value", "no conditions"])
def test_garbled_parameter_file(tmp_path, damage):
    print(f"model: garbled parameter file, {damage}")
    path = tmp_path / "params.json"
    parameters.save(path, {"27C_1.2V": ideal()})
    data = json.loads(path.read_text())
    entry = data["conditions"]["27C_1.2V"]
    if damage == "not json":
        path.write_text(path.read_text()[:-20])
    else:
        if damage == "missing key":
            del entry["slope_factor"]
        elif damage == "short array":
            entry["ota_noise"] = entry["ota_noise"][:-1]
        elif damage == "text value":
            entry["cf"] = "400f"
        elif damage == "no conditions":
            data["conditions"] = {}
        path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        parameters.load(path)


# block files
def write_vectors(path, frequency, *vectors):
    lines = []
    for index, freq in enumerate(frequency):
        words = []
        for vector in vectors:
            words += [f"{freq:.8e}", f"{vector[index].real:.8e}", f"{vector[index].imag:.8e}"]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


def write_divider(path, step=2.5e-12, fixed=25.0, ref=0.35, codes=range(32)):
    """A DC sweep of the divider as the block deck writes it: code + 0.5, tail, code + 0.5, REF."""
    lines = [f"{code + 0.5:.6e} {step * (fixed + code):.6e} {code + 0.5:.6e} {ref:.6e}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


def block_files(folder, prefix="blocks"):
    """Files as the block deck writes them, for C1 = 20 pF, CF = 400 fF, 250 pS and 100 Ohm."""
    spot = np.array([1e3])
    jw = 2j * np.pi * spot
    grid_jw = 2j * np.pi * GRID
    ones = np.ones_like(GRID)
    write_vectors(folder / f"{prefix}_gm.txt", GRID, 250e-12 * ones + 0j)
    write_vectors(folder / f"{prefix}_ota.txt", GRID, -1e4 * ones + 0j, -grid_jw * 1.5e-12)
    write_vectors(folder / f"{prefix}_series.txt", spot, np.array([1 / 100 + 0j]))
    write_vectors(folder / f"{prefix}_x_load.txt", spot, -jw * 100e-15, -jw * 10e-15)
    write_vectors(folder / f"{prefix}_c1.txt", spot, jw * 20e-12)
    write_vectors(folder / f"{prefix}_cf.txt", spot, jw * 400e-15)
    write_vectors(folder / f"{prefix}_cx.txt", spot, -jw * (20e-12 + 400e-15 + 40e-15))
    write_vectors(folder / f"{prefix}_supply.txt", GRID, 1e-4 * ones + 0j, 0.7 * ones + 0j, 1e-15 * ones + 0j,
                  1e-15 * ones + 0j, grid_jw * 60e-15)
    write_divider(folder / f"{prefix}_divider.txt")
    write_divider(folder / f"{prefix}_divider_down.txt", codes=range(31, -1, -1))
    for name in ("ota_noise", "gm_noise", "ref_noise"):
        (folder / f"{prefix}_{name}.txt").write_text("".join(f"{freq:.8e} 1e-8\n" for freq in GRID))
    # 35 steps of 2.5 pA at code 10
    return {"tail_nominal": 87.5e-12, "ref_v": 0.35, "iunit_a": 2e-9}


def test_condition_from_block_files(tmp_path):
    print("model: parameters from block files")
    figures = block_files(tmp_path)
    condition = model_bench.condition_from_files(tmp_path, "blocks", figures, 27.0, 1.2)
    assert condition.c1 == pytest.approx(20e-12, rel=1e-6)
    assert condition.cf == pytest.approx(400e-15, rel=1e-6)
    # array 40 fF, OTA 1.5 pF, switches 100 fF, transconductor 10 fF
    assert condition.cx == pytest.approx(1.65e-12, rel=1e-4)
    assert condition.series_ohms == pytest.approx(100, rel=1e-6)
    assert condition.fixed_steps == pytest.approx(25, rel=1e-6)
    assert condition.step_ratio == pytest.approx(1, rel=1e-6)
    assert condition.slope_factor == pytest.approx(87.5e-12 / (9 * 250e-12 * UT_27C), rel=1e-3)
    assert condition.x_supply[0] == pytest.approx(2e-15 + 2j * np.pi * 60e-15, rel=1e-6)


def test_block_files_with_swapped_capacitor_sign(tmp_path):
    print("model: a capacitor file of the wrong sign")
    figures = block_files(tmp_path)
    spot = np.array([1e3])
    write_vectors(tmp_path / "blocks_cf.txt", spot, -2j * np.pi * spot * 400e-15)
    with pytest.raises(ValueError):
        model_bench.condition_from_files(tmp_path, "blocks", figures, 27.0, 1.2)


def test_block_files_garbled_or_missing(tmp_path):
    print("model: garbled and missing block files")
    figures = block_files(tmp_path)
    path = tmp_path / "blocks_supply.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 2)[0]] + lines[6:]) + "\n")
    with pytest.raises(ValueError):
        model_bench.condition_from_files(tmp_path, "blocks", figures, 27.0, 1.2)
    block_files(tmp_path)
    (tmp_path / "blocks_gm_noise.txt").unlink()
    with pytest.raises(OSError):
        model_bench.condition_from_files(tmp_path, "blocks", figures, 27.0, 1.2)


def test_block_figures_missing():
    with pytest.raises(ValueError):
        model_bench.required_figures({"iunit_a": 2e-9, "ref_v": float("nan")}, ["iunit_a", "ref_v"])
    with pytest.raises(ValueError):
        model_bench.required_figures({"iunit_a": 2e-9}, ["iunit_a", "ref_v"])


def test_ripple_source_in_the_supply(monkeypatch):
    print("model: ripple source in series with the supply resistor")
    assert model_bench.with_ripple("ESUP vsup 0 vol=1\nRSUP vsup vdd 1\n") == \
        "ESUP vsup 0 vol=1\nVRIP vsup ripple DC 0 AC 0\nRSUP ripple vdd 1\n"
    monkeypatch.setattr(model_bench, "trim_deck", lambda *args: "VSUP vdd 0 1.2\n")
    with pytest.raises(ValueError):
        model_bench.transistor_deck("header", "netlist", [], {})


def test_divider_sweep_uses_the_divider_bench():
    print("model: the divider sweep is the divider bench's circuit with the block run's IUNIT and REF")
    bench = model_bench.DIVIDER_BENCH.read_text()
    circuit = model_bench.divider_circuit(bench, "2.1e-09", "0.351")
    assert "IUNIT iunit 0 DC 2.1e-09" in circuit and "VREF ref 0 DC 0.351" in circuit
    assert "DC 2n" not in circuit and "DC 0.35\n" not in circuit
    assert "XDIV iunit t0 t1 t2 t3 t4 tail_div vdd 0 trim_div" in circuit
    assert circuit.startswith("VSUP ") and ".control" not in circuit
    for damage in (bench.replace("IUNIT iunit 0 DC 2n", "IUNIT iunit 0 DC 1n"),
                   bench.replace("VCODE code", "VREF ref 0 DC 0.35\nVCODE code"),
                   bench.replace(".control", "* no control")):
        with pytest.raises(ValueError):
            model_bench.divider_circuit(damage, "2.1e-09", "0.351")


def test_block_run_at_the_wrong_temperature():
    print("model: a block run whose analyses ran at the header's temperature")
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    model_bench.check_temperature(log, 27.0)
    with pytest.raises(ValueError):
        model_bench.check_temperature(log + "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n", 27.0)
    with pytest.raises(ValueError):
        model_bench.check_temperature("no analysis\n", 27.0)


def test_block_hints_renamed():
    print("model: hints of the afe renamed to the block deck")
    values = model_bench.block_hint_values({"v(xdut.xbias.reff)": 0.38, "v(xdut.xpre.xdiv.am16)": 0.9,
                                            "v(xdut.xpre.itail)": 0.89, "v(xdut.outp)": 0.38, "v(ref)": 0.382})
    assert values == {"v(xbias.reff)": 0.38, "v(xdiv.am16)": 0.9, "v(tail)": 0.89, "v(tail_div)": 0.89,
                      "v(ref)": 0.382}
    assert model_bench.block_hint_values({"v(xdut.xpre.xdiv.am16)": 0.9, "v(ref)": 0.38}, ("v(xdiv.",),
                                         "v(xdiv.") == {"v(xdiv.am16)": 0.9}
    with pytest.raises(ValueError):
        model_bench.block_hint_values({"v(ref)": 0.38})


def test_divider_fit(tmp_path):
    print("model: divider fit over every code")
    path = tmp_path / "divider.txt"
    write_divider(path, step=2.5e-12, fixed=9.0)
    step, fixed = model_bench.divider_fit([path], 0.35)
    assert step == pytest.approx(2.5e-12, rel=1e-6)
    assert fixed == pytest.approx(9.0, rel=1e-6)


def stray(path, codes):
    """Move the given codes of a sweep file to the second state (REF 0.285 V, no tail)."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if int(float(words[0])) in codes:
            words[1], words[3] = "-2.8e-11", "2.85e-01"
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


def test_divider_fit_takes_each_code_from_a_good_sweep(tmp_path):
    print("model: divider codes in the second state in one sweep only")
    up, down = tmp_path / "up.txt", tmp_path / "down.txt"
    write_divider(up)
    write_divider(down, codes=range(31, -1, -1))
    stray(up, {16, 30})
    stray(down, {7})
    for order in ([up, down], [down, up]):
        step, fixed = model_bench.divider_fit(order, 0.35)
        assert step == pytest.approx(2.5e-12, rel=1e-6)
        assert fixed == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("damage", ["falling", "stray in both", "missing code"])
def test_divider_fit_fails(tmp_path, damage):
    print(f"model: divider sweep that must fail, {damage}")
    up, down = tmp_path / "up.txt", tmp_path / "down.txt"
    write_divider(down, codes=range(31, -1, -1))
    if damage == "falling":
        write_divider(up, step=-2.5e-12, fixed=-60.0)
        write_divider(down, step=-2.5e-12, fixed=-60.0)
    elif damage == "stray in both":
        write_divider(up)
        stray(up, {1, 2, 3, 4, 5})
        stray(down, {1, 2, 3, 4, 5})
    else:
        write_divider(up, codes=range(31))
    with pytest.raises(ValueError):
        model_bench.divider_fit([up, down], 0.35)

def test_held_conditions_only_when_asked():
    print("model: the yield's held conditions")
    assert model_bench.conditions_to_run(27.0, 1.2, "") == [(27.0, 1.2)]
    assert model_bench.conditions_to_run(0.0, 1.08, "") == [(27.0, 1.2), (0.0, 1.08)]
    assert len(model_bench.conditions_to_run(70.0, 1.32, "all")) == 5
    with pytest.raises(ValueError):
        model_bench.conditions_to_run(27.0, 1.2, "yes")
